#pragma once

#include <ostream>
#include <string>
#include <vector>

// runs one sub-command (args without the program name) and returns its exit status
int run_txmeas(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);
