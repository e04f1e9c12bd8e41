#include "access.hpp"

#include <algorithm>
#include <cstdio>
#include <map>

#include "stack.hpp"

namespace lupgen {

namespace {

struct Blocker {
  Rect rect;
  Length need = 0;
};

// Metal of one layer: every drawn shape and device part, merged.
Region layer_metal(const Kit& kit, const Layout& layout, const std::string& name) {
  const LayerKey key = kit.layers.get(name + ".drawing");
  Region region;
  for (const auto& shape : layout.shapes) {
    if (shape.key == key && shape.kind != Kind::boundary && shape.kind != Kind::pin_mark) region.insert(shape.rect);
  }
  for (const auto& part : layout.parts) {
    if (part.key == key) region = united(region, part.region);
  }
  return region;
}

// Plain space to every shape, and the wide space to the parts wider than the wide rule's width.
std::vector<Blocker> blockers(const Rules& rules, const Region& foreign) {
  std::vector<Blocker> list;
  const Length plain = rules.length("Mn_b");
  for (const auto& rect : rectangles_of(foreign)) list.push_back(Blocker{rect, plain});
  const Region wide = opened(foreign, ceil_div(rules.length("Mn_e_w"), 2));
  for (const auto& rect : rectangles_of(wide)) list.push_back(Blocker{rect, rules.length("Mn_e")});
  return list;
}

bool clear_of(const Rect& pad, const std::vector<Blocker>& list) {
  for (const auto& blocker : list) {
    if (overlaps(pad, blocker.rect) || distance2(pad, blocker.rect) < blocker.need * blocker.need) return false;
  }
  return true;
}

std::string um(Length value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.3f", static_cast<double>(value) / 1000.0);
  return text;
}

}  // namespace

std::vector<PinAccess> pin_access(const Kit& kit, const Template& row, const Layout& layout) {
  const Rules& rules = kit.rules;
  const Length cut = rules.length("Vn_a");
  const Length half = cut / 2;
  const Enclosure below = enclosure_below(rules, 2);
  const Enclosure above = enclosure_above(rules, 2);
  const Length cut_space = rules.length("Vn_b");

  const Region metal2 = layer_metal(kit, layout, "Metal2");
  const std::vector<Blocker> metal3 = blockers(rules, layer_metal(kit, layout, "Metal3"));
  const std::vector<Rect> cuts = rectangles_of(layer_metal(kit, layout, "Via2"));
  const auto pieces = pieces_of(metal2);

  std::vector<PinAccess> list;
  for (const auto& port : layout.ports) {
    if (port.abutment) continue;
    PinAccess pin{port.net, port.metal, port.rect, {}, port.origin};
    if (port.metal != "Metal2") {
      list.push_back(pin);
      continue;
    }
    Region foreign;
    for (const auto& polygon : pieces) {
      Region one;
      one.insert(polygon);
      bool own = false;
      for (const auto& rect : rectangles_of(one)) {
        if (distance2(rect, port.rect) == 0) own = true;
      }
      if (!own) foreign.insert(polygon);
    }
    const std::vector<Blocker> metal2_blockers = blockers(rules, foreign);

    const auto tracks = [&](const std::string& layer) -> const Tracks& {
      auto found = row.tracks.find(layer);
      if (found == row.tracks.end()) throw Error(row.at(row.site_line), "the template has no tracks " + layer);
      return found->second;
    };
    const Tracks& columns = tracks("Metal2");
    const Tracks& rows = tracks("Metal3");
    const Length x0 = left(port.rect) + half;
    const Length y0 = bottom(port.rect) + half;
    for (Length n = ceil_div(x0 - columns.offset, columns.pitch);; ++n) {
      const Length x = columns.offset + n * columns.pitch;
      if (x + half > right(port.rect)) break;
      for (Length m = ceil_div(y0 - rows.offset, rows.pitch);; ++m) {
        const Length y = rows.offset + m * rows.pitch;
        if (y + half > top(port.rect)) break;
        const Rect hole = make_rect(x - half, y - half, x + half, y + half);
        bool free = true;
        for (const auto& other : cuts) {
          if (overlaps(hole, other) || distance2(hole, other) < cut_space * cut_space) free = false;
        }
        const Rect pad2 = bloated(hole, below.side, below.end);
        const Rect pad3 = bloated(hole, above.end, above.side);
        if (free && clear_of(pad2, metal2_blockers) && clear_of(pad3, metal3)) pin.points.push_back(Point{x, y});
      }
    }
    list.push_back(pin);
  }
  return list;
}

std::string access_report(const std::string& cell, const std::vector<PinAccess>& pins) {
  std::string text = "# pin access of " + cell + ": Via2 on Metal2 and Metal3 tracks, " +
                     std::to_string(access_points_needed) + " points a pin\n";
  for (const auto& pin : pins) {
    text += "pin " + pin.net + " " + um(left(pin.rect)) + " " + um(bottom(pin.rect)) + " " + um(right(pin.rect)) +
            " " + um(top(pin.rect)) + " points " + std::to_string(pin.points.size());
    for (const auto& p : pin.points) text += " " + um(p.x) + "," + um(p.y);
    text += "\n";
  }
  return text;
}

}  // namespace lupgen
