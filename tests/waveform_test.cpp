#include <fstream>
#include <string>

#include <gtest/gtest.h>

#include "waveform.h"

using namespace bowra;

namespace {

std::string case_file(const std::string& name)
{
    return std::string(CASES_DIR) + "/" + name;
}

std::string read_error(const std::string& path)
{
    try {
        read_wrdata(path);
    } catch (const MeasureError& error) {
        return error.what();
    }
    return "no error";
}

std::string temporary_file(const std::string& name, const std::string& text)
{
    std::string path = ::testing::TempDir() + name;
    std::ofstream(path) << text;
    return path;
}

}  // namespace

TEST(Waveform, ReadsSingleScaleWithNames)
{
    Waveform wave = read_wrdata(case_file("ref_fb_100ps.txt"));
    ASSERT_EQ(wave.names.size(), 3u);
    EXPECT_EQ(wave.names[1], "v(ref)");
    EXPECT_EQ(wave.names[2], "v(fb)");
    ASSERT_EQ(wave.time.size(), 32u);
    EXPECT_DOUBLE_EQ(wave.time[1], 100e-12);
    EXPECT_DOUBLE_EQ(wave.columns[0][1], 1.2);
    EXPECT_DOUBLE_EQ(wave.columns[1][1], 0.0);
}

TEST(Waveform, ColumnNamesIgnoreCase)
{
    Waveform wave = read_wrdata(case_file("ref_fb_100ps.txt"));
    Signal fb = wave.signal("V(FB)");
    EXPECT_DOUBLE_EQ(fb.value[2], 1.2);
    EXPECT_EQ(fb.time.size(), fb.value.size());
}

TEST(Waveform, MissingFileFails)
{
    EXPECT_NE(read_error(case_file("does_not_exist.txt")).find("does_not_exist.txt: cannot open file"),
              std::string::npos);
}

TEST(Waveform, MissingColumnFailsAndListsColumns)
{
    Waveform wave = read_wrdata(case_file("ref_fb_100ps.txt"));
    try {
        wave.signal("v(out)");
        FAIL() << "no error for a missing column";
    } catch (const MeasureError& error) {
        EXPECT_NE(std::string(error.what()).find("no column 'v(out)' (columns: v(ref) v(fb))"), std::string::npos);
    }
}

TEST(Waveform, GarbledNumberFailsWithLine)
{
    EXPECT_NE(read_error(case_file("garbled_number.txt")).find(":7: garbled line, '0.6x' is not a number"),
              std::string::npos);
}

TEST(Waveform, TruncatedLineFailsWithLine)
{
    EXPECT_NE(read_error(case_file("truncated_line.txt")).find(":9: garbled line, expected 3 numbers and found 2"),
              std::string::npos);
}

TEST(Waveform, OtherLayoutsFail)
{
    EXPECT_NE(read_error(case_file("pairs_layout.txt")).find("set wr_singlescale"), std::string::npos);
    EXPECT_NE(read_error(case_file("no_names.txt")).find("no header line of vector names"), std::string::npos);
    EXPECT_NE(read_error(case_file("empty.txt")).find("empty file"), std::string::npos);
}

TEST(Waveform, NonTransientFails)
{
    std::string path = temporary_file("bowra_ac.txt", " frequency v(out)\n 1e6 0.5\n");
    EXPECT_NE(read_error(path).find("not time"), std::string::npos);
}

TEST(Waveform, HeaderOnlyFails)
{
    std::string path = temporary_file("bowra_header.txt", " time v(out)\n\n");
    EXPECT_NE(read_error(path).find("no data rows"), std::string::npos);
}

TEST(Waveform, TimeGoingBackwardsFails)
{
    std::string path = temporary_file("bowra_backwards.txt", " time v(out)\n 0 0\n 2e-9 1\n 1e-9 0\n");
    EXPECT_NE(read_error(path).find(":4: time goes backwards"), std::string::npos);
}

TEST(Waveform, NotANumberFails)
{
    std::string path = temporary_file("bowra_nan.txt", " time v(out)\n 0 0\n 1e-9 nan\n");
    EXPECT_NE(read_error(path).find(":3: garbled line, 'nan' is not a number"), std::string::npos);
}
