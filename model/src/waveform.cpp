// ---------------------------------------------------------------------------
// waveform.cpp    ngspice wrdata waveform reader
// ---------------------------------------------------------------------------
#include "waveform.hpp"

#include "measure_error.hpp"
#include "numbers.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace pll {

namespace {

std::string lower_case(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::vector<std::string> split_fields(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

// Fast path for data rows. Anything unusual returns false, and the caller
// rebuilds the exact message from the split fields.
bool read_row(const std::string& line, size_t expected, std::vector<double>& row)
{
    auto is_space = [](char c) { return c == ' ' || c == '\t' || c == '\r'; };

    row.clear();
    const char* cursor = line.c_str();
    while (true) {
        while (is_space(*cursor))
            ++cursor;
        if (*cursor == '\0')
            break;

        char* end = nullptr;
        const double value = std::strtod(cursor, &end);
        if (end == cursor || !(*end == '\0' || is_space(*end)) || !std::isfinite(value))
            return false;
        row.push_back(value);
        cursor = end;
    }
    return row.size() == expected;
}

bool is_blank_or_comment(const std::string& line)
{
    auto first = line.find_first_not_of(" \t\r");
    return first == std::string::npos || line[first] == '#';
}

}  // namespace

const std::vector<double>& Waveform::column(const std::string& name) const
{
    const std::string wanted = lower_case(name);
    for (size_t i = 0; i < names.size(); ++i)
        if (lower_case(names[i]) == wanted)
            return columns[i];

    std::string available;
    for (const auto& known : names)
        available += (available.empty() ? "" : " ") + known;
    throw MeasureError(source + ": no column named '" + name + "' (columns: " + available + ")");
}

Waveform parse_waveform(std::istream& input, const std::string& source)
{
    Waveform waveform;
    waveform.source = source;

    std::string line;
    long line_number = 0;
    bool have_header = false;
    std::vector<double> row;

    while (std::getline(input, line)) {
        ++line_number;
        if (is_blank_or_comment(line))
            continue;

        const auto where = [&] { return source + ":" + std::to_string(line_number) + ": "; };

        // header row
        if (!have_header) {
            const auto fields = split_fields(line);
            double ignored = 0.0;
            if (parse_number(fields.front(), ignored))
                throw MeasureError(where() + "expected a header of column names (set wr_vecnames), found numbers");
            if (fields.size() < 2)
                throw MeasureError(where() + "header names fewer than two columns");
            waveform.names = fields;
            waveform.columns.assign(fields.size(), {});
            have_header = true;
            continue;
        }

        // data row
        if (!read_row(line, waveform.names.size(), row)) {
            const auto fields = split_fields(line);
            if (fields.size() != waveform.names.size())
                throw MeasureError(where() + "expected " + std::to_string(waveform.names.size()) +
                                   " numbers, found " + std::to_string(fields.size()) + " fields");
            for (const auto& field : fields) {
                double value = 0.0;
                if (!parse_number(field, value))
                    throw MeasureError(where() + "cannot read '" + field + "' as a number");
            }
            throw MeasureError(where() + "cannot read the row");
        }
        for (size_t i = 0; i < row.size(); ++i)
            waveform.columns[i].push_back(row[i]);

        const auto& time = waveform.columns.front();
        if (time.size() > 1 && time[time.size() - 1] < time[time.size() - 2])
            throw MeasureError(where() + "time runs backwards (several plots in one file?)");
    }

    if (!have_header)
        throw MeasureError(source + ": empty file, no header line");
    if (waveform.columns.front().size() < 2)
        throw MeasureError(source + ": fewer than two data rows");

    return waveform;
}

Waveform read_waveform(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open file");
    return parse_waveform(file, path);
}

}  // namespace pll
