#include "checks.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <map>
#include <numeric>
#include <set>

#include "stack.hpp"

namespace lupgen {

namespace {

struct Item {
  int conductor = 0;
  std::string net;
  Region region;
  Rect extents;
  Origin origin;
  bool lupgen = false;
  bool strap = false;    // a template strap or rail
  std::string device;    // set for device shapes
  std::string terminal;  // set for device terminals
};

struct Unit {
  int conductor = 0;
  std::string net;
  bool own = false;  // a device's metal outside its terminals
  Region region;
  std::vector<Rect> rects;
  Rect extents;
  Area area = 0;
  std::vector<size_t> items;
  bool lupgen = false;
};

class Checker {
 public:
  Checker(const Kit& kit, const Template& row, const Cell& cell, const Layout& layout)
      : kit(kit), rules(kit.rules), row(row), cell(cell), layout(layout), grid(kit.grid()) {}

  void run() {
    grid_check();
    widths();
    if (!cut_counts() || !collect()) throw Error(errors);
    spacing();
    areas();
    cuts();
    margins();
    ring_pitch();
    bands();
    connectivity();
    if (!errors.empty()) throw Error(errors);
  }

 private:
  const Kit& kit;
  const Rules& rules;
  const Template& row;
  const Cell& cell;
  const Layout& layout;
  Length grid;
  std::vector<std::string> errors;
  std::set<std::string> reported;
  std::vector<Item> items;
  std::vector<Unit> units;
  std::map<std::pair<const Unit*, Length>, Region> wide_parts;

  void report(const Origin& origin, const std::string& text) {
    std::string message = origin.where() + text;
    if (reported.insert(message).second) errors.push_back(message);
  }

  static std::string rule_text(const std::string& key, Length value) {
    return key + " " + format_um(value);
  }

  static std::string at_text(const Origin& origin) {
    return origin.empty() ? std::string("a device") : origin.file + ":" + std::to_string(origin.line);
  }

  bool on_grid(Length value) const { return value % grid == 0; }

  void grid_check();
  void widths();
  bool cut_counts();
  bool piece_counts(const std::map<std::pair<int, std::string>, std::vector<Polygon>>& pieces);
  Length fitting(Length span, Length size, Length space) const { return (span + space) / (size + space); }
  bool collect();
  void spacing();
  void wide_spacing(const Unit& a, const Unit& b, const SpaceLevel& level, Length plain);
  void areas();
  void cuts();
  void margins();
  void ring_pitch();
  void bands();
  void connectivity();

  Origin origin_near(const Unit& unit, const Rect& rect) const;
  Origin first_origin(const Unit& unit) const;
  Area neighbour_share(const Unit& unit) const;
  bool holds_strap(const Unit& unit) const;
  std::set<std::string> rails_joined_by_row() const;
};

// GRID
void Checker::grid_check() {
  const std::string rule = " is off the grid (" + rule_text("grid", grid) + ")";
  for (const auto& [value, line] : row.coordinates) {
    if (!on_grid(value)) report(row.at(line), format_um(value) + rule);
  }
  for (const auto& [value, line] : cell.coordinates) {
    if (!on_grid(value)) report(cell.at(line), format_um(value) + rule);
  }
  for (const auto& shape : layout.shapes) {
    const Rect& r = shape.rect;
    if (!on_grid(left(r)) || !on_grid(right(r)) || !on_grid(bottom(r)) || !on_grid(top(r))) {
      report(shape.origin, shape.layer + " shape " + describe(r) + rule);
    }
  }
}

// MINIMUM WIDTH
void Checker::widths() {
  for (const auto& record : layout.widths) {
    if (!is_metal(record.conductor)) continue;
    const std::string key = width_key(record.conductor);
    const Length least = rules.length(key);
    if (record.width < least) {
      report(record.origin, conductor_name(record.conductor) + " " + record.what + " width " +
                                format_um(record.width) + " is below " + rule_text(key, least));
    }
  }
}

// SHAPE COUNTS
// A layer that holds more cuts or pieces than can stand legally side by side in the cell breaks a
// rule somewhere, so it is refused before the pairwise checks, whose work grows with the count.
bool Checker::cut_counts() {
  std::map<std::string, long long> count;
  std::map<std::string, Origin> first;
  for (const auto& shape : layout.shapes) {
    if (shape.kind != Kind::cut) continue;
    if (!count[shape.layer]++) first[shape.layer] = shape.origin;
  }
  bool fine = true;
  for (const auto& [layer, n] : count) {
    const int k = cut_index(layer.substr(0, layer.find('.')));
    if (k < 0) continue;
    const CutRule rule = cut_rule(k);
    const Length size = rules.length(rule.size_key);
    const Length space = rules.length(rule.space_key);
    const long long most = fitting(layout.width, size, space) * fitting(layout.height, size, space);
    if (n > most) {
      report(first[layer], std::to_string(n) + " " + cut_name(k) + " cuts are more than the " + std::to_string(most) +
                               " that fit in the cell at " + rule_text(rule.size_key, size) + " and " +
                               rule_text(rule.space_key, space));
      fine = false;
    }
  }
  return fine;
}

bool Checker::piece_counts(const std::map<std::pair<int, std::string>, std::vector<Polygon>>& pieces) {
  std::map<int, long long> count;
  for (const auto& [slot, list] : pieces) {
    if (is_metal(slot.first) && slot.second.rfind("device ", 0) != 0) count[slot.first] += list.size();
  }
  bool fine = true;
  for (const auto& [conductor, n] : count) {
    const Length least = rules.length(width_key(conductor));
    const auto levels = space_levels(rules, conductor);
    const long long most =
        fitting(layout.width, least, levels[0].space) * fitting(layout.height, least, levels[0].space);
    if (n > most) {
      report(cell.at(cell.name_line), std::to_string(n) + " pieces of " + conductor_name(conductor) +
                                          " are more than the " + std::to_string(most) +
                                          " that fit in the cell at " + rule_text(width_key(conductor), least) +
                                          " and " + rule_text(levels[0].key, levels[0].space));
      fine = false;
    }
  }
  return fine;
}

// METAL BY NET AND PIECE
bool Checker::collect() {
  std::map<LayerKey, int> conductor_of;
  for (int c = 0; c < conductor_count; ++c) conductor_of[kit.layers.get(conductor_name(c) + ".drawing")] = c;

  for (const auto& shape : layout.shapes) {
    if (shape.kind == Kind::boundary || shape.kind == Kind::pin_mark || shape.kind == Kind::cut) continue;
    auto found = conductor_of.find(shape.key);
    if (found == conductor_of.end()) continue;
    Item item;
    item.conductor = found->second;
    item.net = shape.net;
    item.region = region_of(shape.rect);
    item.extents = shape.rect;
    item.origin = shape.origin;
    item.lupgen = true;
    item.strap = shape.kind == Kind::template_strap;
    items.push_back(item);
  }

  std::map<std::pair<std::string, LayerKey>, Region> terminal_metal;
  for (const auto& part : layout.parts) {
    if (part.terminal.empty()) continue;
    auto found = conductor_of.find(part.key);
    if (found == conductor_of.end() || part.region.empty()) continue;
    Item item;
    item.conductor = found->second;
    item.net = part.net;
    item.region = part.region;
    item.extents = extents_of(part.region);
    item.origin = part.origin;
    item.device = part.device;
    item.terminal = part.terminal;
    items.push_back(item);
    auto& metal = terminal_metal[{part.device, part.key}];
    metal = united(metal, part.region);
  }
  for (const auto& part : layout.parts) {
    if (!part.terminal.empty()) continue;
    auto found = conductor_of.find(part.key);
    if (found == conductor_of.end() || !is_metal(found->second)) continue;
    Region own = subtracted(part.region, terminal_metal[{part.device, part.key}]);
    if (own.empty()) continue;
    Item item;
    item.conductor = found->second;
    item.net = "device " + part.device + " metal";
    item.region = own;
    item.extents = extents_of(own);
    item.origin = part.origin;
    item.device = part.device;
    items.push_back(item);
  }

  std::map<std::pair<int, std::string>, std::vector<size_t>> groups;
  for (size_t i = 0; i < items.size(); ++i) groups[{items[i].conductor, items[i].net}].push_back(i);
  std::map<std::pair<int, std::string>, std::vector<Polygon>> pieces;
  for (const auto& [slot, members] : groups) {
    Region region;
    for (size_t i : members) region.insert(items[i].region);
    pieces[slot] = pieces_of(region);
  }
  if (!piece_counts(pieces)) return false;

  for (const auto& [slot, members] : groups) {
    for (const auto& polygon : pieces[slot]) {
      Unit unit;
      unit.conductor = slot.first;
      unit.net = slot.second;
      unit.own = slot.second.rfind("device ", 0) == 0;
      unit.region.insert(polygon);
      unit.rects = rectangles_of(unit.region);
      unit.extents = extents_of(polygon);
      unit.area = area_of(polygon);
      for (size_t i : members) {
        if (touches(items[i].extents, unit.extents) &&
            !intersected(items[i].region, unit.region).empty()) {
          unit.items.push_back(i);
          if (items[i].lupgen) unit.lupgen = true;
        }
      }
      units.push_back(std::move(unit));
    }
  }
  return true;
}

Origin Checker::origin_near(const Unit& unit, const Rect& rect) const {
  const Region probe = region_of(rect);
  for (int pass = 0; pass < 2; ++pass) {
    for (size_t i : unit.items) {
      if ((pass == 0) != items[i].lupgen) continue;
      if (!intersected(items[i].region, probe).empty()) return items[i].origin;
    }
  }
  return first_origin(unit);
}

Origin Checker::first_origin(const Unit& unit) const {
  for (size_t i : unit.items) {
    if (items[i].lupgen) return items[i].origin;
  }
  return unit.items.empty() ? Origin{} : items[unit.items.front()].origin;
}

// SPACING
void Checker::spacing() {
  for (int c = 1; c < conductor_count; ++c) {
    const auto levels = space_levels(rules, c);
    const Length plain = levels[0].space;
    Length widest = 0;
    for (const auto& level : levels) widest = std::max(widest, level.space);
    std::vector<size_t> here;
    for (size_t u = 0; u < units.size(); ++u) {
      if (units[u].conductor == c) here.push_back(u);
    }
    std::sort(here.begin(), here.end(), [&](size_t a, size_t b) {
      return left(units[a].extents) < left(units[b].extents);
    });

    for (size_t i = 0; i < here.size(); ++i) {
      const Unit& a = units[here[i]];
      for (size_t j = i + 1; j < here.size(); ++j) {
        const Unit& b = units[here[j]];
        if (left(b.extents) - right(a.extents) >= widest) break;
        if (distance2(a.extents, b.extents) >= widest * widest) continue;

        // pairs made only of one device's own shapes are the device's business
        std::set<std::string> owners;
        bool cell_drawn = false;
        for (const Unit* unit : {&a, &b}) {
          for (size_t k : unit->items) {
            if (items[k].lupgen) cell_drawn = true;
            owners.insert(items[k].device);
          }
        }
        if (!cell_drawn && owners.size() == 1) continue;

        long long best = -1;
        Rect near_a, near_b;
        for (const auto& ra : a.rects) {
          if (distance2(ra, b.extents) >= widest * widest) continue;
          for (const auto& rb : b.rects) {
            long long d = distance2(ra, rb);
            if (best < 0 || d < best) {
              best = d;
              near_a = ra;
              near_b = rb;
            }
          }
        }
        if (best < 0) continue;
        const std::string layer = conductor_name(c);
        const Origin here_origin = origin_near(a, near_a);
        const Origin there_origin = origin_near(b, near_b);
        const Length gap = static_cast<Length>(std::ceil(std::sqrt(static_cast<double>(best)) - 1e-9));
        if (a.net != b.net && best == 0) {
          report(here_origin, "short between nets " + a.net + " and " + b.net + " on " + layer + " at " +
                                  describe(near_a) + " (other shape from " + at_text(there_origin) + ")");
          continue;
        }
        if (best < plain * plain) {
          const std::string who = a.net == b.net ? "two pieces of net " + a.net
                                                 : "nets " + a.net + " and " + b.net;
          report(here_origin, layer + " space " + format_um(gap) + " between " + who + " at " +
                                  describe(near_a) + " is below " + rule_text(levels[0].key, plain) +
                                  " (other shape from " + at_text(there_origin) + ")");
          continue;
        }
        for (size_t l = 1; l < levels.size(); ++l) {
          if (levels[l].space <= plain) continue;
          wide_spacing(a, b, levels[l], plain);
          wide_spacing(b, a, levels[l], plain);
        }
      }
    }
  }
}

// The wide rule holds where a part of one shape wider than the threshold faces the other
// over a parallel run longer than the rule's run length.
void Checker::wide_spacing(const Unit& a, const Unit& b, const SpaceLevel& level, Length plain) {
  if (std::min(width_of(a.extents), height_of(a.extents)) <= level.width) return;
  if (distance2(a.extents, b.extents) >= level.space * level.space) return;
  auto cached = wide_parts.find({&a, level.width});
  if (cached == wide_parts.end()) {
    cached = wide_parts.emplace(std::make_pair(&a, level.width), opened(a.region, ceil_div(level.width, 2))).first;
  }
  const Region& wide = cached->second;
  if (wide.empty()) return;
  const std::vector<Rect> wide_rects = rectangles_of(wide);
  for (int axis = 0; axis < 2; ++axis) {
    const Region reach = axis == 0 ? grown(wide, level.space, 0) : grown(wide, 0, level.space);
    for (const auto& piece : pieces_of(intersected(reach, b.region))) {
      const Rect facing = extents_of(piece);
      const Length run = axis == 0 ? height_of(facing) : width_of(facing);
      if (run <= level.run) continue;
      Length gap = level.space;
      Rect near = wide_rects.front();
      for (const auto& r : wide_rects) {
        const Length apart = axis == 0 ? gap_x(r, facing) : gap_y(r, facing);
        const bool in_line = axis == 0 ? gap_y(r, facing) == 0 : gap_x(r, facing) == 0;
        if (in_line && apart < gap) {
          gap = apart;
          near = r;
        }
      }
      if (gap < plain) continue;
      const std::string who = a.net == b.net ? "two pieces of net " + a.net : "nets " + a.net + " and " + b.net;
      report(origin_near(a, near),
             conductor_name(a.conductor) + " space " + format_um(gap) + " between " + who + " at " +
                 describe(facing) + " over a run of " + format_um(run) + " is below " +
                 rule_text(level.key, level.space) + " for metal wider than " +
                 rule_text(level.width_key, level.width) + " (other shape from " +
                 at_text(origin_near(b, facing)) + ")");
    }
  }
}

// MINIMUM AREA
void Checker::areas() {
  for (const auto& unit : units) {
    if (!is_metal(unit.conductor) || unit.own || !unit.lupgen) continue;
    const std::string key = area_key(unit.conductor);
    if (key.empty()) continue;
    const Area least = rules.area(key);
    const Area share = neighbour_share(unit);
    if (unit.area + share < least) {
      const std::string beside =
          share > 0 ? ", " + format_um2(unit.area + share) + " um2 with one site of its neighbour" : "";
      report(first_origin(unit), conductor_name(unit.conductor) + " piece of net " + unit.net + " at " +
                                     describe(unit.extents) + " has area " + format_um2(unit.area) + " um2" +
                                     beside + ", below " + key + " " + format_um2(least));
    }
  }
}

// A template strap that crosses the whole cell merges with the same strap of the cell beside it in
// every row, so it is judged with one site of that strap added.
Area Checker::neighbour_share(const Unit& unit) const {
  if (left(unit.extents) > 0 || right(unit.extents) < layout.width) return 0;
  for (size_t i : unit.items) {
    if (!items[i].strap) return 0;
  }
  return static_cast<Area>(height_of(unit.extents)) * row.site_width;
}

// CUTS
void Checker::cuts() {
  for (int k = 0; k < cut_count; ++k) {
    const CutRule rule = cut_rule(k);
    const Length space = rules.length(rule.space_key);
    const std::string layer = cut_name(k) + ".drawing";
    std::vector<const Shape*> list;
    for (const auto& shape : layout.shapes) {
      if (shape.layer == layer) list.push_back(&shape);
    }
    std::sort(list.begin(), list.end(),
              [](const Shape* a, const Shape* b) { return left(a->rect) < left(b->rect); });

    // one message per pair of statements, giving the closest pair of cuts
    struct Closest {
      long long d = 0;
      const Shape* a = nullptr;
      const Shape* b = nullptr;
      int count = 0;
    };
    std::map<std::pair<std::string, std::string>, Closest> pairs;
    std::vector<std::pair<std::string, std::string>> order;
    for (size_t i = 0; i < list.size(); ++i) {
      for (size_t j = i + 1; j < list.size(); ++j) {
        if (left(list[j]->rect) - right(list[i]->rect) >= space) break;
        const long long d = distance2(list[i]->rect, list[j]->rect);
        if (d >= space * space) continue;
        auto slot = std::make_pair(list[i]->origin.where(), list[j]->origin.where());
        if (slot.first > slot.second) std::swap(slot.first, slot.second);
        auto found = pairs.find(slot);
        if (found == pairs.end()) {
          pairs[slot] = Closest{d, list[i], list[j], 1};
          order.push_back(slot);
        } else {
          ++found->second.count;
          if (d < found->second.d) found->second = Closest{d, list[i], list[j], found->second.count};
        }
      }
    }
    for (const auto& slot : order) {
      const Closest& c = pairs[slot];
      const Length gap = static_cast<Length>(std::ceil(std::sqrt(static_cast<double>(c.d)) - 1e-9));
      const std::string more = c.count > 1 ? " (" + std::to_string(c.count) + " pairs)" : "";
      report(c.a->origin, cut_name(k) + " cuts at " + describe(c.a->rect) + " and " + describe(c.b->rect) +
                              " are " + format_um(gap) + " apart, below " + rule_text(rule.space_key, space) +
                              more + " (other cut from " + at_text(c.b->origin) + ")");
    }
  }
  for (const auto& array : layout.arrays) {
    const CutRule rule = cut_rule(array.cut);
    if (rule.array_space_key.empty()) continue;
    const int count = rules.count(rule.array_count_key);
    if (array.cols <= count || array.rows <= count) continue;
    const Length size = rules.length(rule.size_key);
    const Length least = rules.length(rule.array_space_key);
    const Length gap = std::max(array.dx, array.dy) - size;
    if (gap < least) {
      report(array.origin, cut_name(array.cut) + " array of " + std::to_string(array.cols) + " by " +
                               std::to_string(array.rows) + " has a space of " + format_um(gap) +
                               " in both directions, below " + rule_text(rule.array_space_key, least) +
                               " (needed in one direction above " + std::to_string(count) +
                               " rows and columns)");
    }
  }
}

// EDGE MARGINS
void Checker::margins() {
  struct Source {
    Region region;
    Origin origin;
  };
  std::map<LayerKey, std::vector<Source>> sources;
  std::map<LayerKey, Region> straps;
  for (const auto& shape : layout.shapes) {
    if (shape.kind == Kind::boundary || shape.kind == Kind::pin_mark) continue;
    if (shape.kind == Kind::template_strap) {
      straps[shape.key].insert(shape.rect);
      continue;
    }
    sources[shape.key].push_back(Source{region_of(shape.rect), shape.origin});
  }
  for (const auto& part : layout.parts) sources[part.key].push_back(Source{part.region, part.origin});

  for (const auto& [key, list] : sources) {
    const std::string name = kit.layers.name_of(key);
    const auto levels = margin_levels(rules, name);
    if (levels.empty()) continue;
    Region all;
    for (const auto& source : list) all = united(all, source.region);
    all = subtracted(all, straps[key]);
    if (all.empty()) continue;

    for (size_t l = 0; l < levels.size(); ++l) {
      if (l > 0 && levels[l].space <= levels[0].space) continue;
      const Region region = l == 0 ? all : opened(all, ceil_div(levels[l].width, 2));
      if (region.empty()) continue;
      const Length margin = edge_margin(kit, name, l);
      const Region bad = subtracted(region, region_of(make_rect(margin, margin, layout.width - margin,
                                                                 layout.height - margin)));
      if (bad.empty()) continue;
      const std::string rule = l == 0 ? rule_text(levels[0].key, levels[0].space)
                                      : rule_text(levels[l].key, levels[l].space) + " for metal wider than " +
                                            rule_text(levels[l].width_key, levels[l].width);
      std::map<std::string, std::pair<Origin, Region>> hits;
      std::vector<std::string> order;
      for (const auto& source : list) {
        const Region hit = intersected(source.region, bad);
        if (hit.empty()) continue;
        auto& entry = hits[source.origin.where()];
        if (entry.second.empty()) order.push_back(source.origin.where());
        entry.first = source.origin;
        entry.second = united(entry.second, hit);
      }
      for (const auto& where : order) {
        const auto& [origin, hit] = hits[where];
        const std::string layer = name.size() > 8 && name.substr(name.size() - 8) == ".drawing"
                                      ? name.substr(0, name.size() - 8)
                                      : name;
        report(origin, layer + " shape at " + describe(extents_of(hit)) +
                           " is closer than " + format_um(margin) + " to the cell edge, half of " + rule);
      }
    }
  }
}

// RING CONTACT PITCH
void Checker::ring_pitch() {
  for (const auto& side : layout.ring_sides) {
    for (size_t i = 1; i < side.centres.size(); ++i) {
      const Length gap = std::abs(side.centres[i].x - side.centres[i - 1].x) +
                         std::abs(side.centres[i].y - side.centres[i - 1].y);
      if (gap > side.pitch) {
        report(side.origin, "ring contacts " + format_um(gap) + " apart, farther than the tap pitch " +
                                format_um(side.pitch));
      }
    }
  }
}

// RESERVED BANDS AND KEEP-OUTS
void Checker::bands() {
  auto scan = [&](const Band& band, bool template_too, const std::string& what) {
    const LayerKey key = kit.layers.get(band.layer + ".drawing");
    for (const auto& shape : layout.shapes) {
      if (shape.key != key || shape.kind == Kind::boundary) continue;
      if (shape.from_template && !template_too) continue;
      if (overlaps(shape.rect, band.rect)) {
        report(shape.origin, band.layer + " shape " + describe(shape.rect) + " enters " + what);
      }
    }
    for (const auto& part : layout.parts) {
      if (part.key != key) continue;
      if (overlaps(part.region, band.rect)) {
        report(part.origin, "device " + part.device + " has " + band.layer + " in " + what);
      }
    }
  };
  for (const auto& band : layout.reserves) {
    scan(band, false, "the reserved band " + band.name + " " + describe(band.rect) + " of " + at_text(band.origin));
  }
  for (const auto& band : layout.keepouts) {
    scan(band, true, "the keep-out " + describe(band.rect) + " of " + at_text(band.origin));
  }
}

// CONNECTIVITY
void Checker::connectivity() {
  std::vector<size_t> parent(units.size());
  std::iota(parent.begin(), parent.end(), 0);
  std::function<size_t(size_t)> root = [&](size_t u) {
    while (parent[u] != u) u = parent[u] = parent[parent[u]];
    return u;
  };

  auto find_unit = [&](int conductor, const std::string& net, const Point& p) -> long {
    for (size_t u = 0; u < units.size(); ++u) {
      const Unit& unit = units[u];
      if (unit.conductor != conductor || unit.net != net) continue;
      if (p.x < left(unit.extents) || p.x > right(unit.extents) || p.y < bottom(unit.extents) ||
          p.y > top(unit.extents)) {
        continue;
      }
      if (overlaps(unit.region, make_rect(p.x - 1, p.y - 1, p.x + 1, p.y + 1))) return static_cast<long>(u);
    }
    return -1;
  };

  std::set<size_t> landed;  // units that a cut drawn by the cell lands on
  for (const auto& shape : layout.shapes) {
    if (shape.kind != Kind::cut) continue;
    const int k = cut_index(shape.layer.substr(0, shape.layer.find('.')));
    if (k < 0) continue;
    const Point p = centre_of(shape.rect);
    const long below = find_unit(k, shape.net, p);
    const long above = find_unit(k + 1, shape.net, p);
    if (below < 0 || above < 0) {
      const std::string missing = conductor_name(below < 0 ? k : k + 1);
      report(shape.origin, cut_name(k) + " cut of net " + shape.net + " at " + describe(shape.rect) +
                               " has no " + missing + " of its net");
      continue;
    }
    parent[root(static_cast<size_t>(below))] = root(static_cast<size_t>(above));
    landed.insert(static_cast<size_t>(below));
    landed.insert(static_cast<size_t>(above));
  }

  // rail and strap of a cell too narrow for their rail vias
  for (const auto& net : rails_joined_by_row()) {
    long first = -1;
    for (size_t u = 0; u < units.size(); ++u) {
      if (units[u].net != net || !holds_strap(units[u])) continue;
      if (first < 0) {
        first = static_cast<long>(u);
      } else {
        parent[root(u)] = root(static_cast<size_t>(first));
      }
    }
  }

  std::map<std::string, std::map<size_t, std::vector<size_t>>> nets;
  for (size_t u = 0; u < units.size(); ++u) {
    if (!units[u].own) nets[units[u].net][root(u)].push_back(u);
  }
  for (const auto& [net, components] : nets) {
    if (components.size() < 2) continue;
    std::string list;
    Origin origin;
    for (const auto& [root_unit, members] : components) {
      const Unit& unit = units[members.front()];
      if (!list.empty()) list += ", ";
      list += conductor_name(unit.conductor) + " at " + describe(unit.extents);
      if (origin.empty() || (root_unit != components.begin()->first && unit.lupgen)) {
        origin = first_origin(unit);
      }
    }
    report(origin, "net " + net + " is in " + std::to_string(components.size()) +
                       " unconnected pieces: " + list);
  }

  for (size_t i = 0; i < items.size(); ++i) {
    const Item& item = items[i];
    if (item.terminal.empty()) continue;
    bool joined = false;
    for (size_t u = 0; u < units.size(); ++u) {
      const Unit& unit = units[u];
      if (unit.conductor != item.conductor || unit.net != item.net) continue;
      if (!unit.lupgen && !landed.count(u)) continue;
      if (std::find(unit.items.begin(), unit.items.end(), i) != unit.items.end()) joined = true;
    }
    if (!joined) {
      report(item.origin, "terminal " + item.terminal + " of device " + item.device + " on net " +
                              item.net + " touches no " + conductor_name(item.conductor) +
                              " or cut of its net drawn by the cell");
    }
  }
}

bool Checker::holds_strap(const Unit& unit) const {
  for (size_t i : unit.items) {
    if (items[i].strap) return true;
  }
  return false;
}

// Nets of a railvia statement that placed no via here. Their rail and strap are joined by the wider
// cells of the row, so they may stay apart in this cell.
std::set<std::string> Checker::rails_joined_by_row() const {
  std::set<std::string> nets;
  for (const auto& rail : row.railvias) nets.insert(rail.net);
  for (const auto& shape : layout.shapes) {
    if (shape.kind == Kind::cut && shape.from_template) nets.erase(shape.net);
  }
  return nets;
}

}  // namespace

void check_layout(const Kit& kit, const Template& row, const Cell& cell, const Layout& layout) {
  Checker(kit, row, cell, layout).run();
}

}  // namespace lupgen
