#include <cstdio>
#include <exception>
#include <string>

#include "synth.hpp"

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: write_cases DIR\n");
        return 2;
    }
    const std::string dir = argv[1];
    try {
        write(clock_case(), dir + "/meas_clock.txt");
        write(lock_case(true), dir + "/meas_lock_first.txt");
        write(lock_case(false), dir + "/meas_lock_last.txt");
        write(step_case(), dir + "/meas_step.txt");
        write(settle_case(false), dir + "/meas_settle_fb_early.txt");
        write(settle_case(true), dir + "/meas_settle_fb_late.txt");
        write(settle_stalled_case(), dir + "/meas_settle_stalled.txt");
        write(settle_no_recovery_case(), dir + "/meas_settle_no_recovery.txt");
        write(divider_case(4), dir + "/meas_divider.txt");
        write(divider_case(5), dir + "/meas_divider_win_late.txt");
        write(track_case(true), dir + "/meas_track_fb_late.txt");
        write(track_case(false), dir + "/meas_track_fb_early.txt");
        write(track_opposed_case(), dir + "/meas_track_opposed.txt");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "write_cases: %s\n", error.what());
        return 1;
    }
    return 0;
}
