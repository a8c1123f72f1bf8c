#include "waveform.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <strings.h>

namespace bowra {

namespace {

const char* layout_hint = "write it with `set wr_singlescale` and `set wr_vecnames` before wrdata";

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

// Reads one number ending at a blank or at the end of the text, and moves cursor past it.
bool parse_number(const char*& cursor, double& number)
{
    char* end = nullptr;
    number = std::strtod(cursor, &end);
    bool whole = end != cursor && (*end == '\0' || std::isspace(static_cast<unsigned char>(*end)));
    cursor = end;
    return whole && std::isfinite(number);
}

}  // namespace

Signal Waveform::signal(const std::string& name) const
{
    for (size_t i = 1; i < names.size(); ++i) {
        if (strcasecmp(names[i].c_str(), name.c_str()) == 0)
            return Signal{time, columns[i - 1]};
    }

    std::string available;
    for (size_t i = 1; i < names.size(); ++i)
        available += " " + names[i];
    throw MeasureError(path + ": no column '" + name + "' (columns:" + available + ")");
}

Waveform read_wrdata(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open file");

    Waveform wave;
    wave.path = path;
    std::string line;
    size_t line_number = 0;

    // header
    while (wave.names.empty() && std::getline(file, line)) {
        ++line_number;
        wave.names = split(line);
    }
    if (wave.names.empty())
        throw MeasureError(path + ": empty file");

    double number;
    const char* first = wave.names[0].c_str();
    if (parse_number(first, number))
        throw MeasureError(path + ": no header line of vector names, " + layout_hint);
    if (wave.names[0] != "time")
        throw MeasureError(path + ": first column is '" + wave.names[0] +
                           "', not time (a transient analysis is needed)");
    for (size_t i = 1; i < wave.names.size(); ++i) {
        if (wave.names[i] == "time")
            throw MeasureError(path + ": time is repeated for every vector, " + layout_hint);
    }
    if (wave.names.size() < 2)
        throw MeasureError(path + ": no vectors after time");

    // data rows
    wave.columns.resize(wave.names.size() - 1);
    std::vector<double> row;
    while (std::getline(file, line)) {
        ++line_number;
        auto where = [&] { return path + ":" + std::to_string(line_number) + ": "; };

        row.clear();
        const char* cursor = line.c_str();
        while (true) {
            while (std::isspace(static_cast<unsigned char>(*cursor)))
                ++cursor;
            if (*cursor == '\0')
                break;
            const char* start = cursor;
            double number;
            if (!parse_number(cursor, number)) {
                std::string word = split(start).front();
                throw MeasureError(where() + "garbled line, '" + word + "' is not a number");
            }
            row.push_back(number);
        }
        if (row.empty())
            continue;

        if (row.size() != wave.names.size())
            throw MeasureError(where() + "garbled line, expected " + std::to_string(wave.names.size()) +
                               " numbers and found " + std::to_string(row.size()));
        if (!wave.time.empty() && row[0] < wave.time.back())
            throw MeasureError(where() + "time goes backwards");

        wave.time.push_back(row[0]);
        for (size_t i = 1; i < row.size(); ++i)
            wave.columns[i - 1].push_back(row[i]);
    }

    if (wave.time.empty())
        throw MeasureError(path + ": no data rows");
    return wave;
}

}  // namespace bowra
