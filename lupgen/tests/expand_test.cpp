#include <algorithm>
#include <boost/test/unit_test.hpp>
#include <set>

#include "support.hpp"

using namespace lupgen;
using namespace support;

namespace {

Rect only_pad(const Layout& layout, const std::string& layer) {
  const auto pads = shapes_on(layout, layer, Kind::pad);
  BOOST_REQUIRE_MESSAGE(pads.size() == 1u, layer << " has " << pads.size() << " pads");
  return pads.front()->rect;
}

std::set<Length> cut_columns(const Layout& layout, const std::string& layer, int line) {
  std::set<Length> xs;
  for (const auto* shape : shapes_on(layout, layer, Kind::cut)) {
    if (shape->origin.line == line) xs.insert(left(shape->rect));
  }
  return xs;
}

Length pitch_of(const std::set<Length>& xs) {
  BOOST_REQUIRE(xs.size() >= 2u);
  return *std::next(xs.begin()) - *xs.begin();
}

}  // namespace

BOOST_AUTO_TEST_SUITE(expand)

BOOST_AUTO_TEST_CASE(pads_at_minimum_enclosure) {
  Kit kit = small_kit();
  kit.rules.set("M1_d", 0.001);
  kit.rules.set("Mn_d", 0.001);
  const Layout layout = expand_case(kit, "pads.sym");
  const Rect m1 = only_pad(layout, "Metal1.drawing");
  BOOST_TEST(width_of(m1) == 290);  // V1_c1 along x
  BOOST_TEST(height_of(m1) == 210);
  const Rect m2 = only_pad(layout, "Metal2.drawing");
  BOOST_TEST(width_of(m2) == 200);
  BOOST_TEST(height_of(m2) == 290);
  const Rect m3 = only_pad(layout, "Metal3.drawing");
  BOOST_TEST(width_of(m3) == 290);
  BOOST_TEST(height_of(m3) == 200);
  const Rect m5 = only_pad(layout, "Metal5.drawing");
  BOOST_TEST(width_of(m5) == 620);  // TV1_c over Mn_c1
  BOOST_TEST(height_of(m5) == 620);
  const Rect top = only_pad(layout, "TopMetal1.drawing");
  BOOST_TEST(width_of(top) == 1640);
  BOOST_TEST(height_of(top) == 1640);
  BOOST_TEST(left(top) == 5000 - 820);
}

BOOST_AUTO_TEST_CASE(shared_pad_takes_larger_end_cap) {
  for (auto [above, below] : {std::pair{0.07, 0.05}, std::pair{0.05, 0.07}}) {
    Kit kit = small_kit();
    kit.rules.set("Mn_d", 0.001);
    kit.rules.set("Mn_c1", above);
    kit.rules.set("Vn_c1", below);
    const Rect m2 = only_pad(expand_case(kit, "pads.sym"), "Metal2.drawing");
    BOOST_TEST(height_of(m2) == 190 + 2 * 70);
  }
}

BOOST_AUTO_TEST_CASE(shared_pad_takes_larger_side) {
  for (auto [above, below] : {std::pair{0.03, 0.01}, std::pair{0.01, 0.03}}) {
    Kit kit = small_kit();
    kit.rules.set("Mn_d", 0.001);
    kit.rules.set("Mn_c", above);
    kit.rules.set("Vn_c", below);
    const Rect m2 = only_pad(expand_case(kit, "pads.sym"), "Metal2.drawing");
    BOOST_TEST(width_of(m2) == 190 + 2 * 30);
  }
}

BOOST_AUTO_TEST_CASE(metal5_pad_from_both_cuts) {
  Kit kit = small_kit();
  kit.rules.set("TV1_c", 0.01);
  const Rect m5 = only_pad(expand_case(kit, "pads.sym"), "Metal5.drawing");
  BOOST_TEST(width_of(m5) == 440);
  BOOST_TEST(height_of(m5) == 440);
  kit.rules.set("TV1_d", 0.65);
  const Rect top = only_pad(expand_case(kit, "pads.sym"), "TopMetal1.drawing");
  BOOST_TEST(width_of(top) == 420 + 2 * 650);
}

BOOST_AUTO_TEST_CASE(lone_pads_lengthened_for_area) {
  const Layout layout = expand_case(small_kit(), "pads.sym");
  const Rect m1 = only_pad(layout, "Metal1.drawing");
  BOOST_TEST(width_of(m1) == 430);  // 0.09 / 0.21, on the grid, centred
  BOOST_TEST(left(m1) == 2000 - 215);
  const Rect m2 = only_pad(layout, "Metal2.drawing");
  BOOST_TEST(height_of(m2) == 720);
  BOOST_TEST(bottom(m2) == 2000 - 360);
  const auto m4 = shapes_on(layout, "Metal4.drawing", Kind::pad);
  BOOST_REQUIRE(m4.size() == 1u);
  BOOST_TEST(height_of(m4.front()->rect) == 720);
}

BOOST_AUTO_TEST_CASE(pad_joined_to_strap_keeps_its_size) {
  const Rect m2 = only_pad(expand_case(small_kit(), "pads_strap.sym"), "Metal2.drawing");
  BOOST_TEST(height_of(m2) == 290);
}

BOOST_AUTO_TEST_CASE(extended_pad_grows_one_way) {
  const Rect m2 = only_pad(expand_case(small_kit(), "pads_extend.sym"), "Metal2.drawing");
  BOOST_TEST(width_of(m2) == 290);          // end cap across
  BOOST_TEST(top(m2) == 2000 + 95 + 5);     // fixed end at Mn_c
  BOOST_TEST(height_of(m2) == 500);         // 0.144 / 0.29 on the grid
}

BOOST_AUTO_TEST_CASE(no_pad_inside_enclosing_strap) {
  const Layout layout = expand_case(small_kit(), "pads_enclosed.sym");
  BOOST_TEST(shapes_on(layout, "Metal1.drawing", Kind::pad).empty());
  BOOST_TEST(shapes_on(layout, "Metal2.drawing", Kind::pad).size() == 1u);
}

BOOST_AUTO_TEST_CASE(array_pitch_above_three_by_three) {
  const Layout layout = expand_case(small_kit(), "arrays.sym");
  BOOST_TEST(pitch_of(cut_columns(layout, "Via1.drawing", 3)) == 480);  // V1_b1 over V1_b
  BOOST_TEST(pitch_of(cut_columns(layout, "Via1.drawing", 4)) == 410);  // 3 by 4
  BOOST_TEST(cut_columns(layout, "Via1.drawing", 3).size() == 4u);
}

BOOST_AUTO_TEST_CASE(array_pitch_takes_larger_space) {
  Kit kit = small_kit();
  kit.rules.set("V1_b1", 0.20);
  BOOST_TEST(pitch_of(cut_columns(expand_case(kit, "arrays.sym"), "Via1.drawing", 3)) == 410);
  kit.rules.set("V1_b1_nr", 4);
  kit.rules.set("V1_b1", 0.29);
  BOOST_TEST(pitch_of(cut_columns(expand_case(kit, "arrays.sym"), "Via1.drawing", 3)) == 410);
}

BOOST_AUTO_TEST_CASE(stack_pitch_takes_larger_level) {
  for (auto [first, second] : {std::pair{0.25, 0.22}, std::pair{0.22, 0.25}}) {
    Kit kit = small_kit();
    kit.rules.set("V1_b", first);
    kit.rules.set("Vn_b", second);
    const Layout layout = expand_case(kit, "arrays.sym");
    BOOST_TEST(pitch_of(cut_columns(layout, "Via1.drawing", 5)) == 440);
    BOOST_TEST(pitch_of(cut_columns(layout, "Via2.drawing", 5)) == 440);
  }
}

BOOST_AUTO_TEST_CASE(ring_geometry) {
  const Layout layout = expand_case(small_kit(), "ring.sym");
  // R1 spans (1.80,1.39)-(3.20,3.30); clear 0.50, width 0.36, psd 0.10
  Region activ;
  for (const auto* shape : shapes_on(layout, "Activ.drawing", Kind::ring)) activ.insert(shape->rect);
  BOOST_TEST(describe(extents_of(activ)) == "(0.94,0.53)-(4.06,4.16)");
  BOOST_TEST(!contains(activ, make_rect(1300, 890, 1310, 900)));
  BOOST_TEST(contains(activ, make_rect(1290, 890, 1300, 900)));

  Region psd;
  for (const auto* shape : shapes_on(layout, "pSD.drawing", Kind::ring)) psd.insert(shape->rect);
  BOOST_TEST(describe(extents_of(psd)) == "(0.84,0.43)-(4.16,4.26)");
  BOOST_TEST(contains(psd, make_rect(1390, 980, 1400, 990)));   // 0.10 inside the Activ ring
  BOOST_TEST(!contains(psd, make_rect(1400, 990, 1410, 1000)));
  BOOST_TEST(!overlaps(psd, make_rect(2500, 2300, 2510, 2310)));  // a ring, not a box

  const auto contacts = shapes_on(layout, "Cont.drawing", Kind::cut);
  std::set<std::pair<Length, Length>> centres;
  for (const auto* c : contacts) {
    BOOST_TEST(width_of(c->rect) == 160);
    centres.insert({centre_of(c->rect).x, centre_of(c->rect).y});
  }
  for (auto corner : {std::pair<Length, Length>{1120, 710}, {3880, 710}, {3880, 3980}, {1120, 3980}}) {
    BOOST_TEST(centres.count(corner) == 1u);
  }
  BOOST_REQUIRE(layout.ring_sides.size() == 4u);
  for (const auto& side : layout.ring_sides) {
    for (size_t i = 1; i < side.centres.size(); ++i) {
      const Length gap = std::abs(side.centres[i].x - side.centres[i - 1].x) +
                         std::abs(side.centres[i].y - side.centres[i - 1].y);
      BOOST_TEST(gap <= 600);
      BOOST_TEST(gap >= 340);
      BOOST_TEST(gap % 5 == 0);
    }
  }
}

BOOST_AUTO_TEST_CASE(rotated_device) {
  const Layout layout = expand_case(small_kit(), "rotate.sym");
  BOOST_REQUIRE(layout.placements.size() == 1u);
  BOOST_TEST(layout.placements[0].transform.orient == "R90");
  for (const auto& part : layout.parts) {
    if (part.terminal == "1") BOOST_TEST(describe(extents_of(part.region)) == "(4.13,2.02)-(4.43,2.98)");
    if (part.terminal == "2") BOOST_TEST(describe(extents_of(part.region)) == "(2.88,2.02)-(3.18,2.98)");
  }
  BOOST_TEST(build_case(small_kit(), "rotate.sym").passed);
}

BOOST_AUTO_TEST_CASE(template_straps_pins_and_labels) {
  const Layout layout = expand_case(small_kit(), "width.sym");
  const auto marks = shapes_on(layout, "Metal1.pin", Kind::pin_mark);
  BOOST_REQUIRE(marks.size() == 2u);
  BOOST_TEST(describe(marks[0]->rect) == "(0,-0.31)-(7.68,0.31)");
  bool found = false;
  for (const auto& label : layout.labels) {
    if (label.text == "VCC") {
      found = true;
      BOOST_TEST(label.at.x == 3840);
      BOOST_TEST(label.at.y == 5040);
      BOOST_TEST((label.key == LayerKey{8, 25}));
    }
  }
  BOOST_TEST(found);
  BOOST_TEST(shapes_on(layout, "prBoundary.boundary", Kind::boundary).size() == 1u);
}

BOOST_AUTO_TEST_CASE(rail_vias_of_the_row_template) {
  const Kit kit = small_kit();
  const Template row = parse_template(std::string(LUPGEN_REPO) + "/cells/template.sym");
  const Cell cell = parse_cell(case_path("railvia.sym"), row);
  const Layout layout = lupgen::expand(kit, row, cell, DeviceSet{});
  const auto m2 = shapes_on(layout, "Metal2.drawing", Kind::pad);
  BOOST_REQUIRE(m2.size() == 8u);
  for (size_t i = 0; i < m2.size(); ++i) {
    BOOST_TEST(centre_of(m2[i]->rect).x == 1200 + 1920 * static_cast<Length>(i));
    BOOST_TEST(top(m2[i]->rect) == 9975);
    BOOST_TEST(width_of(m2[i]->rect) == 290);
  }
  BOOST_TEST(shapes_on(layout, "Metal1.drawing", Kind::pad).empty());
  BOOST_TEST(shapes_on(layout, "Metal3.drawing", Kind::pad).empty());
  BOOST_TEST(shapes_on(layout, "Via1.drawing", Kind::cut).size() == 8u);
  check_layout(kit, row, cell, layout);
}

BOOST_AUTO_TEST_SUITE_END()
