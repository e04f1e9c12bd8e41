#include "route_grid.hpp"

#include <algorithm>

#include "stack.hpp"

namespace lupgen {

int route_conductor(int layer) { return layer + 1; }

namespace {

long long floor_div(Length value, Length divisor) {
  return value >= 0 ? value / divisor : -((-value + divisor - 1) / divisor);
}

}  // namespace

// TRACKS
Rect TrackGrid::square(size_t v) const {
  const Length half = wire[layer_of(v)].width / 2;
  const Point p = point_of(v);
  return make_rect(p.x - half, p.y - half, p.x + half, p.y + half);
}

Rect TrackGrid::segment(size_t a, size_t b) const { return bounding(square(a), square(b)); }

Rect TrackGrid::pad(int layer, size_t row, size_t column) const {
  const Length across = wire[layer].width / 2;
  const Length along = wire[layer].pad / 2;
  const Length x = xs[column];
  const Length y = ys[row];
  return layer == 0 ? make_rect(x - along, y - across, x + along, y + across)
                    : make_rect(x - across, y - along, x + across, y + along);
}

Rect TrackGrid::cut_at(size_t row, size_t column) const {
  const Length half = cut / 2;
  return make_rect(xs[column] - half, ys[row] - half, xs[column] + half, ys[row] + half);
}

TrackGrid track_grid(const Kit& kit, const Template& row, const Layout& layout) {
  const Rules& rules = kit.rules;
  const Length grid = kit.grid();
  TrackGrid tracks;
  const Origin origin = row.at(0);
  auto fill = [&](const std::string& layer, Length end, std::vector<Length>& list, long long& first) {
    for (long long n = 0;; ++n) {
      const Length at = row.track(layer, n, origin);
      if (at >= end) break;
      if (at <= 0) continue;
      if (list.empty()) first = n;
      list.push_back(at);
    }
  };
  fill("Metal2", layout.width, tracks.xs, tracks.first_column);
  fill("Metal1", layout.height, tracks.ys, tracks.first_row);

  // The wire is as wide as the Via1 pad across the track, so a via adds only its end caps.
  // The Metal2 pad is long enough that a one-pitch jog between two vias meets the area rule.
  tracks.cut = rules.length("V1_a");
  const Enclosure below = enclosure_below(rules, 1);
  const Enclosure above = enclosure_above(rules, 1);
  const Length pitch[route_layers] = {
      tracks.xs.size() > 1 ? tracks.xs[1] - tracks.xs[0] : 0,
      tracks.ys.size() > 1 ? tracks.ys[1] - tracks.ys[0] : 0};
  const Enclosure* enclosure[route_layers] = {&below, &above};
  for (int layer = 0; layer < route_layers; ++layer) {
    const int conductor = route_conductor(layer);
    WireSize& size = tracks.wire[layer];
    size.width = round_up(std::max(rules.length(width_key(conductor)), tracks.cut + 2 * enclosure[layer]->side),
                          2 * grid);
    size.pad = round_up(tracks.cut + 2 * enclosure[layer]->end, 2 * grid);
    const Length jog = ceil_div(rules.area(area_key(conductor)), size.width) - pitch[layer];
    size.pad = std::max(size.pad, round_up(jog, 2 * grid));
  }
  return tracks;
}

bool firmly_joined(const Region& metal, const Rect& footprint, Length least) {
  for (const auto& polygon : pieces_of(intersected(metal, region_of(footprint)))) {
    const Rect common = extents_of(polygon);
    if (width_of(common) >= least || height_of(common) >= least) return true;
  }
  return false;
}

// CLEARANCE
void Clearance::Bins::add(const Item& item) {
  reach = std::max(reach, item.need);
  const long long first = floor_div(left(item.rect) - item.need, size);
  const long long last = floor_div(right(item.rect) + item.need, size);
  items.push_back(item);
  for (long long slot = first; slot <= last; ++slot) slots[slot].push_back(items.size() - 1);
}

template <typename Visit>
bool Clearance::Bins::each_near(const Rect& rect, Visit visit) const {
  const long long first = floor_div(left(rect), size);
  const long long last = floor_div(right(rect), size);
  for (long long slot = first; slot <= last; ++slot) {
    auto found = slots.find(slot);
    if (found == slots.end()) continue;
    for (size_t index : found->second) {
      if (!visit(items[index])) return false;
    }
  }
  return true;
}

Clearance::Clearance(const Kit& kit, const Layout& layout) : kit(kit) {
  const Rules& rules = kit.rules;
  std::map<LayerKey, int> layer_of;
  for (int layer = 0; layer < route_layers; ++layer) {
    layer_of[kit.layers.get(conductor_name(route_conductor(layer)) + ".drawing")] = layer;
  }
  const LayerKey via1 = kit.layers.get("Via1.drawing");

  // metal of each net, device metal outside its terminals under its own name
  std::map<std::string, Region> by_net[route_layers];
  std::map<std::string, Region> terminals[route_layers];
  for (const auto& shape : layout.shapes) {
    if (shape.kind == Kind::boundary || shape.kind == Kind::pin_mark) continue;
    if (shape.key == via1) {
      cuts.add(Item{shape.rect, shape.net, rules.length("V1_b"), "V1_b"});
      continue;
    }
    auto found = layer_of.find(shape.key);
    if (found != layer_of.end()) by_net[found->second][shape.net].insert(shape.rect);
  }
  for (const auto& part : layout.parts) {
    if (part.key == via1) {
      for (const auto& rect : rectangles_of(part.region)) {
        cuts.add(Item{rect, "device " + part.device + " cut", rules.length("V1_b"), "V1_b"});
      }
      continue;
    }
    auto found = layer_of.find(part.key);
    if (found == layer_of.end() || part.terminal.empty()) continue;
    Region& metal = by_net[found->second][part.net];
    metal = united(metal, part.region);
    Region& held = terminals[found->second][part.device];
    held = united(held, part.region);
  }
  for (const auto& part : layout.parts) {
    auto found = layer_of.find(part.key);
    if (found == layer_of.end() || !part.terminal.empty()) continue;
    const Region rest = subtracted(part.region, terminals[found->second][part.device]);
    if (rest.empty()) continue;
    Region& metal = by_net[found->second]["device " + part.device + " metal"];
    metal = united(metal, rest);
  }

  for (int layer = 0; layer < route_layers; ++layer) {
    const int conductor = route_conductor(layer);
    const auto levels = space_levels(rules, conductor);
    plain[layer] = levels[0].space;
    plain_key[layer] = levels[0].key;
    least[layer] = rules.length(width_key(conductor));
    for (const auto& [name, region] : by_net[layer]) {
      for (const auto& rect : rectangles_of(region)) metal[layer].add(Item{rect, name, plain[layer], levels[0].key});
      for (size_t l = 1; l < levels.size(); ++l) {
        if (levels[l].space <= plain[layer]) continue;
        const Region wide = opened(region, ceil_div(levels[l].width, 2));
        for (const auto& rect : rectangles_of(wide)) metal[layer].add(Item{rect, name, levels[l].space, levels[l].key});
      }
      own[layer][name] = region;
    }
    const std::string name = conductor_name(conductor);
    for (const auto* bands : {&layout.keepouts, &layout.reserves}) {
      for (const auto& band : *bands) {
        if (band.layer == name) metal[layer].add(Item{band.rect, "keep-out " + band.name, 0, band.name});  // no net name holds a blank
      }
    }
    const Length margin = edge_margin(kit, name + ".drawing");
    inside[layer] = make_rect(margin, margin, layout.width - margin, layout.height - margin);
  }
  cut_space = rules.length("V1_b");
  const Length margin = edge_margin(kit, "Via1.drawing");
  inside[route_layers] = make_rect(margin, margin, layout.width - margin, layout.height - margin);
}

void Clearance::add_wire(int layer, const std::string& owner, const Rect& rect) {
  metal[layer].add(Item{rect, owner, plain[layer], plain_key[layer]});
  own[layer][owner].insert(rect);
}

void Clearance::add_cut(const std::string& owner, const Rect& rect) {
  cuts.add(Item{rect, owner, cut_space, "V1_b"});
}

void Clearance::set_net(const std::string& name) {
  net = name;
  for (int layer = 0; layer < route_layers; ++layer) {
    pieces[layer].clear();
    auto found = own[layer].find(name);
    if (found == own[layer].end()) continue;
    for (const auto& polygon : pieces_of(found->second)) {
      Region region;
      region.insert(polygon);
      pieces[layer].push_back(Piece{extents_of(polygon), region, rectangles_of(region)});
    }
  }
}

std::string Clearance::refusal(int layer, const Rect& footprint, bool own_net) const {
  const Rect& box = inside[layer];
  if (left(footprint) < left(box) || right(footprint) > right(box) || bottom(footprint) < bottom(box) ||
      top(footprint) > top(box)) {
    return "edge margin";
  }
  std::string rule;
  metal[layer].each_near(footprint, [&](const Item& item) {
    if (item.net == net) return true;
    const bool hit = item.need == 0 ? overlaps(item.rect, footprint)
                                    : distance2(item.rect, footprint) < item.need * item.need;
    if (hit) rule = item.rule;
    return !hit;
  });
  if (!rule.empty() || !own_net) return rule;

  // Same-net metal that comes within the space must be joined firmly, not merely passed.
  const Length space = plain[layer];
  for (const auto& piece : pieces[layer]) {
    if (distance2(piece.extents, footprint) >= space * space) continue;
    bool near = false;
    for (const auto& rect : piece.rects) {
      if (distance2(rect, footprint) < space * space) near = true;
    }
    if (near && !firmly_joined(piece.region, footprint, least[layer])) return plain_key[layer] + " to its own net";
  }
  return "";
}

bool Clearance::metal_free(int layer, const Rect& footprint) const { return refusal(layer, footprint).empty(); }

bool Clearance::pad_free(int layer, const Rect& pad) const { return refusal(layer, pad, false).empty(); }

bool Clearance::cut_free(const Rect& cut) const {
  const Rect& box = inside[route_layers];
  if (left(cut) < left(box) || right(cut) > right(box) || bottom(cut) < bottom(box) || top(cut) > top(box)) {
    return false;
  }
  return cuts.each_near(cut, [&](const Item& item) {
    return distance2(item.rect, cut) >= item.need * item.need;
  });
}

}  // namespace lupgen
