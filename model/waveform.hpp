#pragma once

#include <istream>
#include <string>
#include <vector>

// columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
class Waveform {
public:
    Waveform(std::vector<std::string> names, std::vector<std::vector<double>> columns);

    static Waveform load(const std::string& path);
    static Waveform parse(std::istream& in, const std::string& source);

    const std::vector<std::string>& names() const { return names_; }
    const std::vector<double>& time() const { return columns_.front(); }
    const std::vector<double>& column(const std::string& name) const;
    std::size_t rows() const { return columns_.front().size(); }

private:
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};
