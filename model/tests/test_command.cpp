#include <cmath>
#include <map>
#include <sstream>

#include "check.hpp"
#include "command.hpp"
#include "synth.hpp"

namespace {

struct Run {
    int status;
    std::map<std::string, double> values;
    std::string out;
    std::string err;

    double value(const std::string& name) const
    {
        const auto found = values.find(name);
        return found == values.end() ? std::nan("") : found->second;
    }
};

Run run(const std::vector<std::string>& args)
{
    std::ostringstream out;
    std::ostringstream err;
    Run result{run_txmeas(args, out, err), {}, out.str(), err.str()};

    std::istringstream lines(result.out);
    std::string name;
    std::string equals;
    double value;
    while (lines >> name >> equals >> value)
        result.values[name] = value;
    return result;
}

bool fails(const std::vector<std::string>& args, const std::string& message)
{
    const Run result = run(args);
    const bool ok = result.status != 0 && result.out.empty() && result.err.find(message) != std::string::npos;
    if (!ok)
        std::printf("status %d, out '%s', err '%s'\n", result.status, result.out.c_str(), result.err.c_str());
    return ok;
}

const std::string cases = CASES;

void test_freq()
{
    const std::string file = cases + "/meas_clock.txt";

    const Run rising = run({"freq", file, "v(clk)"});
    CHECK(rising.status == 0);
    CHECK_NEAR(rising.value("freq_mhz"), 800.0, 1e-4);
    CHECK_NEAR(rising.value("period_ps"), 1250.0, 1e-4);
    CHECK_NEAR(rising.value("edges"), 11, 0);

    const Run falling = run({"freq", file, "v(clk)", "--falling"});
    CHECK_NEAR(falling.value("freq_mhz"), 800.0, 1e-4);
    CHECK_NEAR(falling.value("edges"), 10, 0);

    // rising edges at 0.5 + 1.25 n ns, falling edges 0.3125 ns later
    const Run window = run({"freq", file, "v(clk)", "--from", "0.6e-9", "--to", "5.6e-9"});
    CHECK_NEAR(window.value("edges"), 4, 0);
    CHECK_NEAR(window.value("freq_mhz"), 800.0, 1e-4);
    const Run window_falling = run({"freq", file, "v(clk)", "--from", "0.6e-9", "--to", "4.6e-9", "--falling"});
    CHECK_NEAR(window_falling.value("edges"), 4, 0);

    // a level near the top moves nothing but the edge times
    const Run high = run({"freq", file, "v(clk)", "--level", "1.7"});
    CHECK_NEAR(high.value("freq_mhz"), 800.0, 1e-4);

    const Run sine = run({"freq", file, "vdiff"});
    CHECK_NEAR(sine.value("freq_mhz"), 400.0, 0.01);
    CHECK_NEAR(sine.value("edges"), 6, 0);
    CHECK_NEAR(run({"freq", file, "vdiff", "--level", "0"}).value("period_ps"), 2500.0, 0.2);

    CHECK(fails({"freq", file, "v(clk)", "--from", "0.6e-9", "--to", "1.5e-9"}, "has 0 crossings"));
    CHECK(fails({"freq", file, "v(clk)", "--from", "0.6e-9", "--to", "2.0e-9"}, "has 1 crossings"));
    CHECK(fails({"freq", file, "v(clk)", "--level", "2.5"}, "has 0 crossings"));
}

void test_lock()
{
    for (const char* name : {"/meas_lock_first.txt", "/meas_lock_last.txt"}) {
        const std::string file = cases + name;
        const Run lock = run({"lock", file, "ref", "fb"});
        CHECK(lock.status == 0);
        CHECK_NEAR(lock.value("lock_err_ps"), 23.0, 1e-4);
        CHECK_NEAR(lock.value("lock_mean_ps"), -1.1, 1e-4);
        CHECK_NEAR(lock.value("cycles"), 10, 0);

        // the two early edges are far off
        CHECK_NEAR(run({"lock", file, "ref", "fb", "--cycles", "11"}).value("lock_err_ps"), 250.0, 1e-4);
        CHECK_NEAR(run({"lock", file, "ref", "fb", "--cycles", "12"}).value("lock_err_ps"), 400.0, 1e-4);
        CHECK(fails({"lock", file, "ref", "fb", "--cycles", "13"}, "lock needs 13"));
    }

    // the same ten errors in both orders, so the slopes are opposite: 92.5/82.5 ps a cycle
    const std::string first = cases + "/meas_lock_first.txt";
    CHECK_NEAR(run({"lock", first, "ref", "fb"}).value("lock_slope_ps"), 92.5 / 82.5, 1e-4);
    CHECK_NEAR(run({"lock", cases + "/meas_lock_last.txt", "ref", "fb"}).value("lock_slope_ps"), -92.5 / 82.5, 1e-4);
    CHECK_NEAR(run({"lock", first, "ref", "fb", "--cycles", "3"}).value("lock_err_ps"), 3.0, 1e-4);
    CHECK_NEAR(run({"lock", first, "ref", "fb", "--cycles", "3"}).value("lock_slope_ps"), 1.0, 1e-4);
    CHECK_NEAR(run({"lock", cases + "/meas_lock_last.txt", "ref", "fb", "--cycles", "3"}).value("lock_err_ps"),
               23.0, 1e-4);

    // fb against a column with no edge near ref
    CHECK(fails({"lock", cases + "/meas_clock.txt", "v(clk)", "vdiff", "--cycles", "4"}, "no fb edge"));
    CHECK(fails({"lock", first, "ref", "fb", "--cycles", "2.5"}, "whole number"));
}

void test_step()
{
    const std::string file = cases + "/meas_step.txt";
    const Run up = run({"step", file, "clk", "ref", "up"});
    CHECK(up.status == 0);
    CHECK_NEAR(up.value("dtp_ppm"), 300.0, 3.0);
    CHECK_NEAR(up.value("ratio_pct"), 6.25, 0.1);
    CHECK_NEAR(up.value("dti_ppm"), 18.75, 0.3);
    CHECK_NEAR(up.value("t0_ps"), 2497.0, 0.01);
    CHECK_NEAR(up.value("cycles"), 24, 0);
    CHECK_NEAR(up.value("dtp_sign_ok"), 1, 0);
    CHECK_NEAR(up.value("dti_sign_ok"), 1, 0);
    CHECK_NEAR(up.value("fit_rms_ppm"), 0.0, 0.01);

    const Run upb = run({"step", file, "clk", "ref", "upb"});
    CHECK(upb.status == 0);
    CHECK_NEAR(upb.value("dtp_ppm"), -300.0, 3.0);
    CHECK_NEAR(upb.value("dtp_sign_ok"), 0, 0);
    CHECK_NEAR(upb.value("dti_sign_ok"), 0, 0);

    const Run level = run({"step", file, "clk", "ref", "up", "--level", "0.9"});
    CHECK_NEAR(level.value("dtp_ppm"), up.value("dtp_ppm"), 1e-6);

    // the window holds 8 cycles from the tenth ref edge on
    const Run part = run({"step", file, "clk", "ref", "up", "--from", "181e-9", "--to", "343e-9"});
    CHECK(part.status == 0);
    CHECK_NEAR(part.value("cycles"), 8, 0);
    CHECK_NEAR(part.value("dtp_ppm"), 300.0, 3.0);
    CHECK_NEAR(part.value("ratio_pct"), 6.25, 0.1);

    CHECK(fails({"step", file, "clk", "ref", "up", "--from", "181e-9", "--to", "323e-9"}, "step needs 9"));
    CHECK(fails({"step", file, "ref", "clk", "up"}, "fewer than two clk edges"));

    // patterns written by the test
    Ring ring;
    ring.period = 1.2493e-9;
    ring.kp = 300e-6;
    ring.ki = 18.75e-6;
    ring.signs = signs_from("+-+-+-+-+-+-");
    write(ring_case(ring, false), "gen_alternating.txt");
    CHECK(fails({"step", "gen_alternating.txt", "clk", "ref", "up"}, "cannot separate"));
    ring.signs = signs_from("++++++++++++");
    write(ring_case(ring, false), "gen_one_sign.txt");
    CHECK(fails({"step", "gen_one_sign.txt", "clk", "ref", "up"}, "column up is flat"));
    CHECK(fails({"step", "gen_one_sign.txt", "clk", "ref", "up", "--level", "0.9"}, "sign never changes"));
    ring.signs = signs_from("++--++--+");
    write(ring_case(ring, false), "gen_nine.txt");
    CHECK_NEAR(run({"step", "gen_nine.txt", "clk", "ref", "up"}).value("cycles"), 9, 0);
    CHECK_NEAR(run({"step", "gen_nine.txt", "clk", "ref", "up", "--to", "162.5e-9"}).value("cycles"), 8, 0);
    CHECK(fails({"step", "gen_nine.txt", "clk", "ref", "up", "--to", "142.5e-9"}, "step needs 9"));
}

void test_settle()
{
    // fb early: the crossing of the 1.5 ps lock point half way from edge 14 to 15, and the balance, which peaks at
    // -15 and ends at -2.3, within 3.175 of its end on edge 40
    const std::string early = cases + "/meas_settle_fb_early.txt";
    const Run run_early = run({"settle", early, "v(ref)", "v(fb)", "v(up)"});
    CHECK(run_early.status == 0);
    CHECK_NEAR(run_early.value("t_cross_ns"), 290.0, 1e-4);
    CHECK_NEAR(run_early.value("t_rec_ns"), 800.0, 1e-4);
    CHECK_NEAR(run_early.value("balance_end"), -2.3, 1e-4);
    CHECK_NEAR(run_early.value("balance_peak"), -15, 0);
    CHECK_NEAR(run_early.value("balance_last10"), 2, 0);
    CHECK_NEAR(run_early.value("start_err_ps"), -100.0, 1e-4);
    CHECK_NEAR(run_early.value("lock_point_ps"), 1.5, 1e-4);
    CHECK_NEAR(run_early.value("cycles"), 61, 0);

    const std::string late = cases + "/meas_settle_fb_late.txt";
    const Run run_late = run({"settle", late, "v(ref)", "v(fb)", "v(up)", "--level", "0.9"});
    CHECK(run_late.status == 0);
    CHECK_NEAR(run_late.value("t_cross_ns"), 290.0, 1e-4);
    CHECK_NEAR(run_late.value("t_rec_ns"), 800.0, 1e-4);
    CHECK_NEAR(run_late.value("balance_end"), 2.3, 1e-4);
    CHECK_NEAR(run_late.value("balance_peak"), 15, 0);
    CHECK_NEAR(run_late.value("balance_last10"), -2, 0);
    CHECK_NEAR(run_late.value("start_err_ps"), 100.0, 1e-4);
    CHECK_NEAR(run_late.value("lock_point_ps"), -1.5, 1e-4);

    // ref and fb swapped, so fb's own edges are the time base and the start is 101.5 ps later
    const Run swapped = run({"settle", early, "v(fb)", "v(ref)", "v(up)"});
    CHECK_NEAR(swapped.value("start_err_ps"), 100.0, 1e-4);
    CHECK_NEAR(swapped.value("t_cross_ns"), 290.1015, 1e-4);

    // from the third edge on, the peak is -13 and the end -0.3, which the balance first comes within 3.175 of on
    // edge 40
    const Run later = run({"settle", early, "v(ref)", "v(fb)", "v(up)", "--from", "41e-9"});
    CHECK_NEAR(later.value("t_cross_ns"), 250.0, 1e-4);
    CHECK_NEAR(later.value("t_rec_ns"), 760.0, 1e-4);
    CHECK_NEAR(later.value("balance_peak"), -13, 0);
    CHECK_NEAR(later.value("cycles"), 59, 0);

    CHECK(fails({"settle", early, "v(ref)", "v(fb)", "v(up)", "--to", "150e-9", "--level", "0.9"}, "settle needs 10"));
    CHECK(fails({"settle", early, "v(ref)", "v(fb)", "v(dn)"}, "no column v(dn)"));
    CHECK(fails({"settle", cases + "/meas_settle_stalled.txt", "v(ref)", "v(fb)", "v(up)", "--level", "0.9"},
                "never returns from its peak of -40"));
    CHECK(fails({"settle", cases + "/meas_settle_stalled.txt", "v(ref)", "v(fb)", "v(up)"}, "column v(up) is flat"));
    CHECK(fails({"settle", cases + "/meas_settle_no_recovery.txt", "v(ref)", "v(fb)", "v(up)"},
                "never returns from its peak of -15 towards its end value of -14.5"));
    CHECK(fails({"settle", cases + "/meas_settle_garbled.txt", "v(ref)", "v(fb)", "v(up)"},
                "meas_settle_garbled.txt:5: expected 4 fields, found 3"));
    CHECK(fails({"settle", cases + "/meas_settle_absent.txt", "v(ref)", "v(fb)", "v(up)"}, "cannot open"));
    CHECK(fails({"settle", early, "v(ref)", "v(fb)"}, "settle expects FILE REF FB SIGN"));
}

void test_track()
{
    const std::string late = cases + "/meas_track_fb_late.txt";
    const Run closing = run({"track", late, "v(ref)", "v(fb)", "v(up)"});
    CHECK(closing.status == 0);
    CHECK_NEAR(closing.value("cycles"), 10, 0);
    CHECK_NEAR(closing.value("sign_errors"), 0, 0);
    CHECK_NEAR(closing.value("start_err_ps"), 45.0, 1e-4);
    CHECK_NEAR(closing.value("end_err_ps"), -5.0, 1e-4);
    CHECK_NEAR(closing.value("correction_ps"), 50.0, 1e-4);

    const std::string early = cases + "/meas_track_fb_early.txt";
    const Run mirrored = run({"track", early, "v(ref)", "v(fb)", "v(up)", "--level", "0.9"});
    CHECK(mirrored.status == 0);
    CHECK_NEAR(mirrored.value("cycles"), 10, 0);
    CHECK_NEAR(mirrored.value("sign_errors"), 0, 0);
    CHECK_NEAR(mirrored.value("start_err_ps"), -45.0, 1e-4);
    CHECK_NEAR(mirrored.value("end_err_ps"), 5.0, 1e-4);
    CHECK_NEAR(mirrored.value("correction_ps"), 50.0, 1e-4);

    // ref and fb swapped, so every decision outside the margin opposes its error
    const Run swapped = run({"track", late, "v(fb)", "v(ref)", "v(up)"});
    CHECK_NEAR(swapped.value("sign_errors"), 3, 0);
    CHECK_NEAR(swapped.value("start_err_ps"), -45.0, 1e-4);
    CHECK_NEAR(run({"track", late, "v(fb)", "v(ref)", "v(up)", "--margin", "30"}).value("sign_errors"), 2, 0);
    CHECK_NEAR(run({"track", late, "v(ref)", "v(fb)", "v(up)", "--margin", "0"}).value("sign_errors"), 0, 0);

    // a loop whose decisions oppose the error, with up low throughout
    const std::string opposed = cases + "/meas_track_opposed.txt";
    const Run away = run({"track", opposed, "v(ref)", "v(fb)", "v(up)", "--level", "0.9"});
    CHECK(away.status == 0);
    CHECK_NEAR(away.value("cycles"), 10, 0);
    CHECK_NEAR(away.value("sign_errors"), 10, 0);
    CHECK_NEAR(away.value("end_err_ps"), 75.0, 1e-4);
    CHECK_NEAR(away.value("correction_ps"), -45.0, 1e-4);
    CHECK(fails({"track", opposed, "v(ref)", "v(fb)", "v(up)"}, "column v(up) is flat"));

    // the fifth decision is read at 92 ns, and up stays high up to there
    const Run five = run({"track", late, "v(ref)", "v(fb)", "v(up)", "--to", "92.5e-9", "--level", "0.9"});
    CHECK_NEAR(five.value("cycles"), 5, 0);
    CHECK_NEAR(five.value("correction_ps"), 40.0, 1e-4);
    CHECK(fails({"track", late, "v(ref)", "v(fb)", "v(up)", "--to", "90e-9", "--level", "0.9"},
                "4 ref cycles in the window, track needs 5"));

    CHECK(fails({"track", late, "v(ref)", "v(fb)", "v(up)", "--margin", "50"},
                "first phase error of 45 ps lies within the margin of 50 ps"));
    CHECK(fails({"track", late, "v(ref)", "v(fb)", "v(up)", "--margin", "-1"}, "--margin needs a number"));
    CHECK(fails({"track", late, "v(ref)", "v(fb)", "v(up)", "--clk-level", "0"}, "does not apply to track"));
    CHECK(fails({"track", late, "v(ref)", "v(fb)", "v(dn)"}, "no column v(dn)"));
    CHECK(fails({"track", cases + "/meas_track_garbled.txt", "v(ref)", "v(fb)", "v(up)"},
                "meas_track_garbled.txt:8: time goes backwards"));
    CHECK(fails({"track", cases + "/meas_track_absent.txt", "v(ref)", "v(fb)", "v(up)"}, "cannot open"));
    CHECK(fails({"track", late, "v(ref)", "v(fb)"}, "track expects FILE REF FB SIGN"));
}

void test_divider()
{
    const std::string file = cases + "/meas_divider.txt";
    const Run ring = run({"divider", file, "v(fb)", "v(win)", "ring"});
    CHECK(ring.status == 0);
    CHECK_NEAR(ring.value("count_min"), 16, 0);
    CHECK_NEAR(ring.value("count_max"), 17, 0);
    CHECK_NEAR(ring.value("fb_periods"), 6, 0);
    CHECK_NEAR(ring.value("clk_period_ps"), 1250.0, 1e-4);
    CHECK_NEAR(ring.value("fb_high_cycles"), 7.0, 1e-6);
    CHECK_NEAR(ring.value("win_from_cycles"), 4.0, 1e-6);
    CHECK_NEAR(ring.value("win_len_cycles"), 2.0, 1e-6);

    // --level sets fb and win only, and a single-ended clk crosses its own middle
    const Run ck = run({"divider", file, "v(fb)", "v(win)", "ck", "--level", "0.9"});
    CHECK_NEAR(ck.value("count_max"), 17, 0);
    CHECK_NEAR(ck.value("win_from_cycles"), 4.0, 1e-6);
    CHECK_NEAR(run({"divider", file, "v(fb)", "v(win)", "ring", "--level", "0.9"}).value("count_min"), 16, 0);
    CHECK_NEAR(run({"divider", file, "v(fb)", "v(win)", "ring", "--clk-level", "0"}).value("count_max"), 17, 0);
    CHECK(fails({"divider", file, "v(fb)", "v(win)", "ck", "--clk-level", "0"}, "column ck has 0 rising crossings"));

    const Run shifted = run({"divider", cases + "/meas_divider_win_late.txt", "v(fb)", "v(win)", "ring"});
    CHECK_NEAR(shifted.value("win_from_cycles") - ring.value("win_from_cycles"), 1.0, 1e-6);
    CHECK_NEAR(shifted.value("win_len_cycles"), 2.0, 1e-6);

    // fb rises at 1.3, 21.3, 41.3 and 62.55 ns, where the period of 17 starts
    const Run after = run({"divider", file, "v(fb)", "v(win)", "ring", "--from", "62e-9"});
    CHECK_NEAR(after.value("count_max"), 16, 0);
    CHECK_NEAR(after.value("fb_periods"), 3, 0);
    CHECK_NEAR(run({"divider", file, "v(fb)", "v(win)", "ring", "--to", "42e-9"}).value("fb_periods"), 2, 0);
    CHECK(fails({"divider", file, "v(fb)", "v(win)", "ring", "--to", "41e-9"}, "divider needs 3 (two fb periods)"));

    // fb and win swapped
    const Run swapped = run({"divider", file, "v(win)", "v(fb)", "ring"});
    CHECK_NEAR(swapped.value("fb_high_cycles"), 2.0, 1e-6);
    CHECK(swapped.value("win_from_cycles") > 11.9);

    // one win left out, written by the test
    write(divider_wave({0, 16, 32, 48}, {4, 36, 52}), "gen_divider_gap.txt");
    CHECK(fails({"divider", "gen_divider_gap.txt", "v(fb)", "v(win)", "ring"},
                "the fb period from 21.3 ns holds no win rise"));

    CHECK(fails({"divider", cases + "/meas_clock.txt", "v(clk)", "vdd", "vdiff"}, "column vdd is flat"));
    CHECK(fails({"divider", cases + "/meas_clock.txt", "v(clk)", "vdd", "vdiff", "--level", "0.9"},
                "column vdd is flat"));
    CHECK(fails({"divider", file, "v(fb)", "v(wn)", "ring"}, "no column v(wn)"));
    CHECK(fails({"divider", cases + "/meas_divider_garbled.txt", "v(fb)", "v(win)", "ring"},
                "meas_divider_garbled.txt:5: expected 5 fields, found 4"));
    CHECK(fails({"divider", cases + "/meas_divider_absent.txt", "v(fb)", "v(win)", "ring"}, "cannot open"));
    CHECK(fails({"divider", file, "v(fb)", "v(win)"}, "divider expects FILE FB WIN CLK"));
    CHECK(fails({"divider", file, "v(fb)", "v(win)", "ring", "--margin", "20"}, "does not apply to divider"));
}

void test_mean()
{
    const std::string file = cases + "/meas_clock.txt";
    CHECK_NEAR(run({"mean", file, "v(clk)", "--from", "0.5e-9", "--to", "10.5e-9"}).value("mean"), 0.45, 1e-9);
    CHECK_NEAR(run({"mean", file, "v(clk)", "--from", "3.1e-9", "--to", "3.2e-9"}).value("mean"), 1.8, 1e-9);
    CHECK_NEAR(run({"mean", file, "v(clk)", "--from", "3e-9", "--to", "3.05e-9"}).value("mean"), 1.35, 1e-9);
    CHECK_NEAR(run({"mean", file, "vdd"}).value("mean"), 1.8, 1e-12);
    CHECK(fails({"freq", file, "vdd"}, "column vdd is flat"));

    const std::string wrdata = cases + "/meas_wrdata.txt";
    CHECK_NEAR(run({"mean", wrdata, "v(a)"}).value("mean"), 0.8925, 1e-6);
    const Run freq = run({"freq", wrdata, "v(a)"});
    CHECK_NEAR(freq.value("freq_mhz"), 200.0, 1e-4);
    CHECK_NEAR(freq.value("edges"), 3, 0);
    CHECK_NEAR(run({"freq", wrdata, "v(a)", "--falling"}).value("edges"), 2, 0);

    CHECK(fails({"mean", file, "v(clk)", "--from", "5e-9", "--to", "5e-9"}, "--from must lie before --to"));
    CHECK(fails({"mean", file, "v(clk)", "--to", "1e-6"}, "lies outside the data"));
    CHECK(fails({"mean", file, "v(clk)", "--from", "-1e-9"}, "lies outside the data"));
}

void test_errors()
{
    CHECK(fails({"freq", cases + "/meas_absent.txt", "v(clk)"}, "cannot open"));
    CHECK(fails({"freq", cases + "/meas_clock.txt", "v(none)"}, "no column v(none)"));
    CHECK(fails({"mean", cases + "/meas_short_line.txt", "v(out)"}, "meas_short_line.txt:4: expected 3 fields"));
    CHECK(fails({"mean", cases + "/meas_text_number.txt", "v(out)"}, "meas_text_number.txt:4: '9.0000000Oe-01'"));
    CHECK(fails({"mean", cases + "/meas_header_only.txt", "v(out)"}, "header only"));
    CHECK(fails({"mean", cases + "/meas_no_header.txt", "v(out)"}, "wr_vecnames"));

    // usage
    CHECK(fails({}, "usage"));
    CHECK(fails({"period", cases + "/meas_clock.txt", "v(clk)"}, "unknown sub-command"));
    CHECK(fails({"freq", cases + "/meas_clock.txt"}, "freq expects FILE COL"));
    CHECK(fails({"freq", cases + "/meas_clock.txt", "v(clk)", "vdiff"}, "freq expects FILE COL"));
    CHECK(fails({"mean", cases + "/meas_clock.txt", "v(clk)", "--level", "1"}, "does not apply to mean"));
    CHECK(fails({"freq", cases + "/meas_clock.txt", "v(clk)", "--level"}, "needs a value"));
    CHECK(fails({"freq", cases + "/meas_clock.txt", "v(clk)", "--level", "0.9V"}, "needs a number"));
    CHECK(run({"--help"}).status == 0);
}

void test_generated_cases()
{
    // the committed cases still match their generator
    const std::vector<std::pair<std::string, Waveform>> generated{
        {"meas_clock.txt", clock_case()},
        {"meas_lock_first.txt", lock_case(true)},
        {"meas_lock_last.txt", lock_case(false)},
        {"meas_step.txt", step_case()},
        {"meas_settle_fb_early.txt", settle_case(false)},
        {"meas_settle_fb_late.txt", settle_case(true)},
        {"meas_settle_stalled.txt", settle_stalled_case()},
        {"meas_settle_no_recovery.txt", settle_no_recovery_case()},
        {"meas_divider.txt", divider_case(4)},
        {"meas_divider_win_late.txt", divider_case(5)},
        {"meas_track_fb_late.txt", track_case(true)},
        {"meas_track_fb_early.txt", track_case(false)},
        {"meas_track_opposed.txt", track_opposed_case()},
    };
    for (const auto& [name, wave] : generated) {
        const Waveform stored = Waveform::load(cases + "/" + name);
        bool same = stored.names() == wave.names() && stored.rows() == wave.rows();
        for (std::size_t j = 0; same && j < wave.names().size(); ++j)
            for (std::size_t i = 0; same && i < wave.rows(); ++i) {
                const double a = stored.column(wave.names()[j])[i];
                const double b = wave.column(wave.names()[j])[i];
                same = std::abs(a - b) <= 1e-9 * std::abs(b) + 1e-15;
            }
        check::record(same, name + " differs from write_cases output", __FILE__, __LINE__);
    }
}

}

int main()
{
    check::run("freq", test_freq);
    check::run("lock", test_lock);
    check::run("step", test_step);
    check::run("settle", test_settle);
    check::run("track", test_track);
    check::run("divider", test_divider);
    check::run("mean", test_mean);
    check::run("errors", test_errors);
    check::run("generated cases", test_generated_cases);
    return check::summary();
}
