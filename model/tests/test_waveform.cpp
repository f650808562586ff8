#include <sstream>

#include "check.hpp"
#include "waveform.hpp"

namespace {

Waveform parse(const std::string& text)
{
    std::istringstream in(text);
    return Waveform::parse(in, "text");
}

std::string error_of(const std::string& text)
{
    try {
        parse(text);
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

void test_parse()
{
    // wrdata layout with padding and trailing blanks
    const Waveform wave = parse(" time            v(a)            vdiff          \n"
                                " 0.00000000e+00  0.00000000e+00 -1.50000000e-01 \n"
                                " 5.00000000e-13  1.80000000e+00  2.50000000e-01 \r\n"
                                "\n"
                                " 1.00000000e-12  9.00000000e-01  0.00000000e+00 \n");
    CHECK(wave.rows() == 3);
    CHECK(wave.names().size() == 3);
    CHECK(wave.names()[1] == "v(a)");
    CHECK_NEAR(wave.time()[1], 5e-13, 1e-25);
    CHECK_NEAR(wave.column("v(a)")[1], 1.8, 1e-12);
    CHECK_NEAR(wave.column("vdiff")[0], -0.15, 1e-12);
    CHECK_NEAR(wave.column("time")[2], 1e-12, 1e-25);
    CHECK_THROWS(wave.column("v(b)"));
    CHECK_THROWS(wave.column("V(A)"));

    // number forms
    const Waveform forms = parse("time v(a)\n0 +1.5e-01\n1e-12 -2E+00\n2e-12 .25\n3e-12 1e-310\n4e-12 7\n");
    CHECK_NEAR(forms.column("v(a)")[0], 0.15, 1e-15);
    CHECK_NEAR(forms.column("v(a)")[1], -2.0, 0.0);
    CHECK_NEAR(forms.column("v(a)")[2], 0.25, 0.0);
    CHECK(forms.column("v(a)")[3] > 0.0 && forms.column("v(a)")[3] < 1e-300);
    CHECK_NEAR(forms.column("v(a)")[4], 7.0, 0.0);

    // garbled inputs
    CHECK(contains(error_of("time v(a)\n0 1\n1e-12\n"), "text:3: expected 2 fields, found 1"));
    CHECK(contains(error_of("time v(a)\n0 1\n1e-12 1 2\n"), "expected 2 fields, found 3"));
    CHECK(contains(error_of("time v(a)\n0 1\n1e-12 1.8x\n"), "'1.8x' in column v(a)"));
    CHECK(contains(error_of("time v(a)\n0 nan\n"), "is not a finite number"));
    CHECK(contains(error_of("time v(a)\n0 inf\n"), "is not a finite number"));
    CHECK(contains(error_of("time v(a)\n0 1e999\n"), "is not a finite number"));
    CHECK(contains(error_of("time v(a)\n0 ++1\n"), "'++1'"));
    CHECK(contains(error_of("time v(a)\n0 -\n"), "'-'"));
    CHECK(contains(error_of("time v(a)\n0 0x10\n"), "'0x10'"));
    CHECK(contains(error_of("time v(a)\n0 1,5\n"), "'1,5'"));
    CHECK(contains(error_of("time v(a)\n"), "header only"));
    CHECK(contains(error_of(""), "empty"));
    CHECK(contains(error_of("0 1\n1e-12 2\n"), "wr_vecnames"));
    CHECK(contains(error_of("time\n0\n"), "no signal column"));
    CHECK(contains(error_of("time v(a)\n1e-12 1\n0 1\n"), "text:3: time goes backwards"));

    // repeated names are only refused when asked for
    const Waveform twice = parse("time v(a) v(a) v(b)\n0 1 1 2\n");
    CHECK_NEAR(twice.column("v(b)")[0], 2.0, 0.0);
    CHECK_THROWS(twice.column("v(a)"));

    // files
    CHECK_THROWS(Waveform::load(CASES "/meas_absent.txt"));
    const Waveform clock = Waveform::load(CASES "/meas_clock.txt");
    CHECK(clock.names().size() == 4);
    CHECK(clock.names()[1] == "v(clk)");
    CHECK_THROWS(Waveform::load(CASES "/meas_short_line.txt"));
    CHECK_THROWS(Waveform::load(CASES "/meas_text_number.txt"));
    CHECK_THROWS(Waveform::load(CASES "/meas_header_only.txt"));
    CHECK_THROWS(Waveform::load(CASES "/meas_no_header.txt"));
}

}

int main()
{
    check::run("parse", test_parse);
    return check::summary();
}
