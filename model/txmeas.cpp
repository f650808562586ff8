#include <iostream>

#include "command.hpp"

int main(int argc, char** argv)
{
    return run_txmeas(std::vector<std::string>(argv + 1, argv + argc), std::cout, std::cerr);
}
