#include "waveform.hpp"

#include <charconv>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <stdexcept>

namespace {

void split(const std::string& line, std::vector<std::string>& fields)
{
    fields.clear();
    std::size_t end = 0;
    while (true) {
        const std::size_t begin = line.find_first_not_of(" \t\r", end);
        if (begin == std::string::npos)
            return;
        end = line.find_first_of(" \t\r", begin);
        fields.push_back(line.substr(begin, end - begin));
        if (end == std::string::npos)
            return;
    }
}

bool to_number(const std::string& text, double& value)
{
    // from_chars is several times faster than strtod on large files, but takes no leading plus
    const char* begin = text.data();
    const char* end = begin + text.size();
    if (begin != end && *begin == '+')
        ++begin;
    const auto [stop, error] = std::from_chars(begin, end, value);
    if (stop != end || begin == end)
        return false;
    if (error == std::errc::result_out_of_range)
        value = std::strtod(text.c_str(), nullptr);
    else if (error != std::errc())
        return false;
    return std::isfinite(value);
}

std::string where(const std::string& source, std::size_t line)
{
    return source + ":" + std::to_string(line) + ": ";
}

}

Waveform::Waveform(std::vector<std::string> names, std::vector<std::vector<double>> columns)
    : names_(std::move(names)), columns_(std::move(columns))
{
    if (names_.size() < 2 || names_.size() != columns_.size())
        throw std::runtime_error("a waveform needs a time column and at least one signal column");
    for (const auto& column : columns_)
        if (column.size() != columns_.front().size())
            throw std::runtime_error("waveform columns differ in length");
    if (columns_.front().empty())
        throw std::runtime_error("waveform holds no data rows");
}

Waveform Waveform::load(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open " + path);
    return parse(in, path);
}

Waveform Waveform::parse(std::istream& in, const std::string& source)
{
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;
    std::vector<std::string> fields;
    std::string line;
    std::size_t number = 0;

    while (std::getline(in, line)) {
        ++number;
        split(line, fields);
        if (fields.empty())
            continue;

        // header
        if (names.empty()) {
            double value;
            if (to_number(fields.front(), value))
                throw std::runtime_error(where(source, number) + "first line holds numbers, not column names"
                                         " (set wr_vecnames before wrdata)");
            if (fields.size() < 2)
                throw std::runtime_error(where(source, number) + "header names no signal column");
            names = fields;
            columns.resize(names.size());
            continue;
        }

        // data row
        if (fields.size() != names.size())
            throw std::runtime_error(where(source, number) + "expected " + std::to_string(names.size())
                                     + " fields, found " + std::to_string(fields.size()));
        for (std::size_t i = 0; i < fields.size(); ++i) {
            double value;
            if (!to_number(fields[i], value))
                throw std::runtime_error(where(source, number) + "'" + fields[i] + "' in column " + names[i]
                                         + " is not a finite number");
            columns[i].push_back(value);
        }
        const auto& time = columns.front();
        if (time.size() > 1 && time.back() < time[time.size() - 2])
            throw std::runtime_error(where(source, number) + "time goes backwards");
    }

    if (in.bad())
        throw std::runtime_error("read error in " + source);
    if (names.empty())
        throw std::runtime_error(source + ": file is empty");
    if (columns.front().empty())
        throw std::runtime_error(source + ": header only, no data rows");
    return Waveform(std::move(names), std::move(columns));
}

const std::vector<double>& Waveform::column(const std::string& name) const
{
    std::size_t found = names_.size();
    for (std::size_t i = 0; i < names_.size(); ++i) {
        if (names_[i] != name)
            continue;
        if (found != names_.size())
            throw std::runtime_error("column " + name + " appears more than once");
        found = i;
    }
    if (found == names_.size()) {
        std::string known;
        for (const auto& n : names_)
            known += " " + n;
        throw std::runtime_error("no column " + name + " (columns:" + known + ")");
    }
    return columns_[found];
}
