#include <chrono>
#include <cstdio>
#include <functional>

#include "runs.hpp"

namespace {

// ring edges a second of one run
double rate(const std::function<long()>& run)
{
    const auto start = std::chrono::steady_clock::now();
    const long edges = run();
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    return edges / seconds;
}

}

int main()
{
    const Tables tables = Tables::nominal();
    const int band = operating_band(tables, 800e6);

    Setup held;
    held.drive = Drive::held;
    held.held.band = static_cast<unsigned>(band);
    held.held.pump_en = true;
    held.vctl = tables.vctl(tables.ve_for(band, 800e6));

    const double quiet = rate([&] {
        Loop loop(tables, held);
        loop.run_cycles(200000);
        return loop.state().ring_edges;
    });

    const double noisy = rate([&] {
        Loop loop(tables, held);
        loop.set_noise({{"ring", 800e6, -90, 1e6}}, 1);
        loop.run_cycles(200000);
        return loop.state().ring_edges;
    });

    // ctrl from reset through lock and on for the rest of 200000 cycles
    const double ctrl = rate([&] {
        Setup setup;
        setup.vctl = 0;
        Loop loop(tables, setup);
        loop.run_cycles(4);
        loop.pins().rst_n = true;
        loop.run_cycles(200000);
        return loop.state().ring_edges;
    });

    std::printf("ring_edges_per_s_held = %.3g\n", quiet);
    std::printf("ring_edges_per_s_noise = %.3g\n", noisy);
    std::printf("ring_edges_per_s_ctrl = %.3g\n", ctrl);
    return 0;
}
