#include <algorithm>
#include <boost/test/unit_test.hpp>
#include <cmath>
#include <cstdint>

#include "support.hpp"

using namespace lupgen;
using namespace support;

namespace {

struct GdsRecord {
  int type = 0;
  int data = 0;
  std::string payload;

  int int16(size_t i) const {
    return static_cast<int16_t>((static_cast<unsigned char>(payload[2 * i]) << 8) |
                                static_cast<unsigned char>(payload[2 * i + 1]));
  }
  int32_t int32(size_t i) const {
    uint32_t v = 0;
    for (size_t k = 0; k < 4; ++k) v = (v << 8) | static_cast<unsigned char>(payload[4 * i + k]);
    return static_cast<int32_t>(v);
  }
  double real(size_t i) const {
    return decode_real8(reinterpret_cast<const unsigned char*>(payload.data()) + 8 * i);
  }
  std::string text() const {
    std::string s = payload;
    while (!s.empty() && s.back() == '\0') s.pop_back();
    return s;
  }
};

std::vector<GdsRecord> records_of(const std::string& bytes) {
  std::vector<GdsRecord> list;
  size_t at = 0;
  while (at < bytes.size()) {
    BOOST_REQUIRE(at + 4 <= bytes.size());
    const size_t length = (static_cast<unsigned char>(bytes[at]) << 8) | static_cast<unsigned char>(bytes[at + 1]);
    BOOST_REQUIRE(length >= 4);
    BOOST_REQUIRE(length % 2 == 0);
    BOOST_REQUIRE(at + length <= bytes.size());
    GdsRecord record;
    record.type = static_cast<unsigned char>(bytes[at + 2]);
    record.data = static_cast<unsigned char>(bytes[at + 3]);
    record.payload = bytes.substr(at + 4, length - 4);
    list.push_back(record);
    at += length;
  }
  return list;
}

}  // namespace

BOOST_AUTO_TEST_SUITE(gds)

BOOST_AUTO_TEST_CASE(real8_round_trip) {
  for (double value : {0.001, 1e-9, 90.0, 180.0, 270.0, 1.0, 0.5, -2.5, 123.456, 1e-3 / 7, 6.02e23}) {
    const auto bytes = encode_real8(value);
    BOOST_TEST(decode_real8(bytes.data()) == value, boost::test_tools::tolerance(1e-15));
  }
  const auto one = encode_real8(1.0);
  BOOST_TEST(one[0] == 0x41);
  BOOST_TEST(one[1] == 0x10);
  const auto milli = encode_real8(0.001);
  const unsigned char expected[8] = {0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xF0};
  for (int i = 0; i < 8; ++i) BOOST_TEST(milli[i] == expected[i]);
  BOOST_TEST(encode_real8(0.0)[0] == 0);
}

BOOST_AUTO_TEST_CASE(library_reads_back) {
  const std::string folder = temporary_folder();
  write_file(folder + "/dev.gds", device_gds());
  const GdsStructures devices = read_gds_structures(folder + "/dev.gds");
  BOOST_REQUIRE(devices.names.size() == 1u);
  BOOST_TEST(devices.names[0] == "t_R1");

  const Outcome outcome = build_case(small_kit(), "build_small.sym");
  BOOST_REQUIRE_MESSAGE(outcome.passed, outcome.text);
  const auto rects = boundary_rects(outcome.layout);
  const std::string bytes = gds_library(outcome.layout, devices, rects);
  const auto list = records_of(bytes);

  BOOST_REQUIRE(list.size() > 10u);
  BOOST_TEST(list[0].type == 0x00);
  BOOST_TEST(list[0].int16(0) == 600);
  BOOST_TEST(list[1].type == 0x01);
  BOOST_TEST(list[2].text() == "lupeck");
  BOOST_TEST(list[3].type == 0x03);
  BOOST_TEST(list[3].real(0) == 0.001, boost::test_tools::tolerance(1e-12));
  BOOST_TEST(list[3].real(1) == 1e-9, boost::test_tools::tolerance(1e-12));
  BOOST_TEST(list.back().type == 0x04);

  std::vector<std::string> structures;
  size_t boundaries = 0;
  size_t texts = 0;
  size_t matched = 0;
  bool in_top = false;
  int layer = 0, datatype = 0;
  bool sref_mirrored = false;
  bool sref_angle = false;
  std::vector<std::string> strings;
  int32_t sref_x = 0, sref_y = 0;
  int element = 0;
  for (const auto& r : list) {
    if (r.type == 0x06) {
      structures.push_back(r.text());
      in_top = r.text() == "t_build";
    }
    if (!in_top) continue;
    if (r.type == 0x08 || r.type == 0x0C || r.type == 0x0A) element = r.type;
    if (r.type == 0x0D) layer = r.int16(0);
    if (r.type == 0x0E) datatype = r.int16(0);
    if (r.type == 0x19) strings.push_back(r.text());
    if (r.type == 0x1A) sref_mirrored = (r.int16(0) & 0x8000) != 0;
    if (r.type == 0x1C) sref_angle = true;
    if (r.type == 0x10 && element == 0x08) {
      BOOST_TEST(r.payload.size() == 40u);
      const GdsRect& expected = rects.at(boundaries);
      const Rect& e = expected.rect;
      if (layer == expected.key.layer && datatype == expected.key.datatype && r.int32(0) == left(e) &&
          r.int32(1) == bottom(e) && r.int32(4) == right(e) && r.int32(5) == top(e) && r.int32(8) == r.int32(0) &&
          r.int32(9) == r.int32(1)) {
        ++matched;
      }
      ++boundaries;
    }
    if (r.type == 0x10 && element == 0x0C) ++texts;
    if (r.type == 0x10 && element == 0x0A) {
      sref_x = r.int32(0);
      sref_y = r.int32(1);
    }
    if (r.type == 0x12) BOOST_TEST(r.text() == "t_R1");
  }
  BOOST_TEST(structures == (std::vector<std::string>{"t_R1", "t_build"}));
  BOOST_TEST(boundaries == rects.size());
  BOOST_TEST(matched == rects.size());
  BOOST_TEST(texts == outcome.layout.labels.size());
  BOOST_TEST(sref_mirrored);
  BOOST_TEST(!sref_angle);
  BOOST_TEST(sref_x == 2000);
  BOOST_TEST(sref_y == 2000);
  BOOST_TEST(std::count(strings.begin(), strings.end(), "A") == 1);

  write_file(folder + "/out.gds", bytes);
  const GdsStructures again = read_gds_structures(folder + "/out.gds");
  BOOST_TEST(again.names.size() == 2u);
}

BOOST_AUTO_TEST_CASE(other_units_refused) {
  GdsStructures devices;
  devices.file = "dev.gds";
  devices.user_unit = 0.01;
  devices.meter_unit = 1e-8;
  const Layout layout = expand_case(small_kit(), "width.sym");
  BOOST_CHECK_EXCEPTION(gds_library(layout, devices, boundary_rects(layout)), Error,
                        [](const Error& e) { return std::string(e.what()).find("UNITS") != std::string::npos; });
}

BOOST_AUTO_TEST_CASE(lef_of_small_cell) {
  const Outcome outcome = build_case(small_kit(), "build_small.sym");
  BOOST_REQUIRE_MESSAGE(outcome.passed, outcome.text);
  const std::string lef = lef_macro(outcome.layout, small_template(), small_kit());
  for (const char* line : {"MACRO t_build", "  CLASS CORE ;", "  FOREIGN t_build 0 0 ;", "  SIZE 7.68 BY 5.04 ;",
                           "  SYMMETRY X Y ;", "  SITE t_site ;", "  PIN VSS", "    USE GROUND ;",
                           "    SHAPE ABUTMENT ;", "        RECT 0 -0.31 7.68 0.31 ;", "  PIN A",
                           "    DIRECTION OUTPUT ;", "        RECT 2.3 2.2 2.74 3 ;", "  OBS",
                           "    LAYER Metal1 ;", "END t_build", "END LIBRARY"}) {
    BOOST_TEST(lef.find(std::string(line) + "\n") != std::string::npos, line);
  }
  BOOST_TEST(lef.find("PIN B") == std::string::npos);
  const std::string site = lef_site(small_template());
  BOOST_TEST(site.find("SITE t_site\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE 0.48 BY 5.04 ;\nEND t_site\n") !=
             std::string::npos);
}

BOOST_AUTO_TEST_SUITE_END()
