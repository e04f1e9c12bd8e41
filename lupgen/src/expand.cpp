#include "expand.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <tuple>

#include "stack.hpp"

namespace lupgen {

namespace {

struct Level {
  Rect box;  // extent of one cut level of the array
  Enclosure enclosure;
};

struct Pad {
  int conductor = 0;
  std::string net;
  std::vector<Level> levels;
  std::string extend;
  Origin origin;
  bool from_template = false;
  Rect rect;
  bool skipped = false;
};

struct ViaRequest {
  ViaStatement via;
  int lower = 0;  // conductor indices of via.lower and via.upper
  int upper = 0;
  Origin origin;
  bool from_template = false;
};

class Expander {
 public:
  Expander(const Kit& kit, const Template& row, const Cell& cell, const DeviceSet& devices)
      : kit(kit), rules(kit.rules), row(row), cell(cell), devices(devices), grid(kit.grid()) {}

  Layout run();

 private:
  const Kit& kit;
  const Rules& rules;
  const Template& row;
  const Cell& cell;
  const DeviceSet& devices;
  Length grid;
  Layout layout;
  std::vector<Pad> pads;
  std::map<std::string, Rect> device_boxes;
  std::map<std::string, std::pair<Transform, const DeviceData*>> device_places;
  // shared by rings and ties, so coincident sides of one net get one contact; another net's contact at
  // the same spot is still drawn, and the checks report the short
  std::set<std::tuple<Length, Length, std::string>> contacts_placed;
  std::set<std::string> tied;

  void add(const std::string& layer, const std::string& net, const Rect& rect, Kind kind,
           const Origin& origin, bool from_template) {
    Shape shape;
    shape.layer = layer;
    shape.key = kit.layers.get(layer);
    shape.net = net;
    shape.rect = rect;
    shape.kind = kind;
    shape.origin = origin;
    shape.from_template = from_template;
    layout.shapes.push_back(shape);
  }

  void label(const std::string& metal, const std::string& net, const Point& at) {
    layout.labels.push_back(Label{kit.layers.get(metal + ".text"), net, at});
  }

  Length half_up(Length value) const { return round_up(ceil_div(value, 2), grid); }

  // Refuses a statement whose extent leaves the cell, before anything is drawn for it.
  void inside_cell(const Rect& extent, const Origin& origin, const std::string& what) const {
    std::string edge;
    Length at = 0;
    if (top(extent) > row.height) {
      edge = "top", at = row.height;
    } else if (bottom(extent) < 0) {
      edge = "bottom", at = 0;
    } else if (right(extent) > cell.width) {
      edge = "right", at = cell.width;
    } else if (left(extent) < 0) {
      edge = "left", at = 0;
    }
    if (edge.empty()) return;
    throw Error(origin, what + " " + describe(extent) + " crosses the " + edge + " edge of the cell at " +
                            format_um(at));
  }

  void template_straps();
  void railvias();
  void place_devices();
  void straps();
  void rings();
  void ties();
  void outline_contacts(const Rect& centre_line, Length activ_width, Length metal_width, const std::string& net,
                        const Origin& origin);
  void pins();
  void bands();
  void via(const ViaRequest& request);
  void settle_pads();
  Rect nominal(const Pad& pad) const;
  Rect lengthened(const Pad& pad, Area least) const;
  Rect widened(Rect rect, int conductor) const;
  Region existing_metal(int conductor, const std::string& net) const;
};

Layout Expander::run() {
  layout.cell = cell.name;
  layout.width = cell.width;
  layout.height = row.height;
  add("prBoundary.boundary", "", make_rect(0, 0, cell.width, row.height), Kind::boundary,
      cell.at(cell.name_line), false);

  template_straps();
  place_devices();
  straps();
  rings();
  ties();
  pins();
  bands();
  railvias();
  for (const auto& statement : cell.vias) {
    via(ViaRequest{statement, conductor_index(statement.lower), conductor_index(statement.upper),
                   cell.at(statement.line), false});
  }
  settle_pads();
  return layout;
}

// TEMPLATE STRAPS
void Expander::template_straps() {
  for (const auto& strap : row.straps) {
    const Origin origin = row.at(strap.line);
    Length low = strap.y - strap.width / 2;
    Rect rect = make_rect(0, low, cell.width, low + strap.width);
    add(strap.layer + ".drawing", strap.net, rect, Kind::template_strap, origin, true);
    add(strap.layer + ".pin", strap.net, rect, Kind::pin_mark, origin, true);
    label(strap.layer, strap.net, Point{cell.width / 2, strap.y});
    PinPort port;
    port.net = strap.net;
    port.metal = strap.layer;
    port.rect = rect;
    port.abutment = true;
    port.use = strap.use;
    port.direction = "inout";
    port.origin = origin;
    layout.ports.push_back(port);
    layout.widths.push_back(WidthRecord{conductor_index(strap.layer), strap.width, "strap", origin});
  }
}

// RAIL VIAS
void Expander::railvias() {
  for (const auto& rail : row.railvias) {
    const Origin origin = row.at(rail.line);
    const int lower = conductor_index(rail.lower);
    const int upper = conductor_index(rail.upper);

    // widest nominal pad and cut of the stack, for the side margins
    Length reach_needed = 0;
    for (int c = lower; c <= upper; ++c) {
      Pad probe;
      probe.conductor = c;
      for (int k = std::max(lower, c - 1); k <= std::min(upper - 1, c); ++k) {
        Length half = rules.length(cut_rule(k).size_key) / 2;
        Rect box = make_rect(-half, -half, half, half);
        probe.levels.push_back(Level{box, k == c ? enclosure_below(rules, k) : enclosure_above(rules, k)});
        reach_needed = std::max(reach_needed, half + edge_margin(kit, cut_name(k) + ".drawing"));
      }
      Rect rect = nominal(probe);
      reach_needed = std::max(reach_needed, right(rect) + edge_margin(kit, conductor_name(c) + ".drawing"));
    }

    for (long long n = rail.from;; n += rail.every) {
      Length x = row.track("Metal2", n, origin);
      if (x - reach_needed >= cell.width) break;
      if (x - reach_needed < 0 || x + reach_needed > cell.width) continue;
      ViaStatement statement;
      statement.net = rail.net;
      statement.at = Point{x, rail.y};
      statement.extend = rail.extend;
      via(ViaRequest{statement, lower, upper, origin, true});
    }
  }
}

// DEVICES
void Expander::place_devices() {
  for (const auto& statement : cell.devices) {
    const Origin origin = cell.at(statement.line);
    const DeviceData* data = devices.find(statement.name);
    const std::string rerun = "; run lupgen request and klayout/devices.py again";
    if (!data) throw Error(origin, "device " + statement.name + " is not in " + devices.file + rerun);
    std::map<std::string, std::string> params(statement.params.begin(), statement.params.end());
    if (data->pcell != statement.pcell || data->params != params) {
      throw Error(origin, "device " + statement.name + " in " + devices.file +
                              " has another PCell or other parameters" + rerun);
    }
    std::map<std::string, std::string> nets(statement.pins.begin(), statement.pins.end());
    for (const auto& [terminal, parts] : data->terminals) {
      if (!nets.count(terminal)) {
        throw Error(origin, "device " + statement.name + " gives no net to terminal " + terminal);
      }
    }
    for (const auto& [terminal, net] : nets) {
      if (!data->terminals.count(terminal)) {
        throw Error(origin, "device " + statement.name + " (" + data->pcell + ") has no terminal " + terminal);
      }
    }

    Transform transform{statement.orient, statement.at};
    layout.placements.push_back(Placement{statement.name, data->gds_cell, transform, origin});
    device_boxes[statement.name] =
        transform.apply(make_rect(data->bbox[0], data->bbox[1], data->bbox[2], data->bbox[3]));
    device_places.emplace(statement.name, std::make_pair(transform, data));
    inside_cell(device_boxes[statement.name], origin, "device " + statement.name);

    auto place = [&](const LayerPolygons& source, const std::string& terminal) {
      DevicePart part;
      part.device = statement.name;
      part.terminal = terminal;
      part.net = terminal.empty() ? "" : nets[terminal];
      part.key = source.layer;
      part.layer = kit.layers.name_of(source.layer);
      part.origin = origin;
      for (const auto& polygon : source.polygons) {
        part.region = united(part.region, polygon_region(transform.apply(polygon)));
      }
      layout.parts.push_back(part);
    };
    for (const auto& [terminal, parts] : data->terminals) {
      for (const auto& source : parts) place(source, terminal);
    }
    for (const auto& source : data->shapes) place(source, "");
  }
}

// STRAPS
void Expander::straps() {
  for (const auto& strap : cell.straps) {
    const Origin origin = cell.at(strap.line);
    const auto& p = strap.points;
    const Length half_low = strap.width / 2;
    const Length half_high = strap.width - half_low;
    for (size_t i = 0; i + 1 < p.size(); ++i) {
      const Point& a = p[i];
      const Point& b = p[i + 1];
      if (a.x != b.x && a.y != b.y) throw Error(origin, "strap segment " + std::to_string(i + 1) + " is not horizontal or vertical");
      if (a.x == b.x && a.y == b.y) throw Error(origin, "strap segment " + std::to_string(i + 1) + " has no length");
      Length start_cap = i > 0 ? half_low : 0;
      Length end_cap = i + 2 < p.size() ? half_high : 0;
      Rect rect;
      if (a.y == b.y) {
        Length x1 = std::min(a.x, b.x) - (a.x < b.x ? start_cap : end_cap);
        Length x2 = std::max(a.x, b.x) + (a.x < b.x ? end_cap : start_cap);
        rect = make_rect(x1, a.y - half_low, x2, a.y + half_high);
      } else {
        Length y1 = std::min(a.y, b.y) - (a.y < b.y ? start_cap : end_cap);
        Length y2 = std::max(a.y, b.y) + (a.y < b.y ? end_cap : start_cap);
        rect = make_rect(a.x - half_low, y1, a.x + half_high, y2);
      }
      inside_cell(rect, origin, "strap segment " + std::to_string(i + 1));
      add(strap.layer + ".drawing", strap.net, rect, Kind::strap, origin, false);
    }
    layout.widths.push_back(WidthRecord{conductor_index(strap.layer), strap.width, "strap", origin});
  }
}

// RINGS
namespace {

// the four sides of the band between two nested rectangles
std::vector<Rect> frame(const Rect& outer, const Rect& inner) {
  return {make_rect(left(outer), bottom(outer), right(outer), bottom(inner)),
          make_rect(left(outer), top(inner), right(outer), top(outer)),
          make_rect(left(outer), bottom(inner), left(inner), top(inner)),
          make_rect(right(inner), bottom(inner), right(outer), top(inner))};
}

}  // namespace

void Expander::rings() {
  for (const auto& ring : cell.rings) {
    const Origin origin = cell.at(ring.line);
    if (!row.tap) throw Error(origin, "the template has no tap statement for ring");
    const Tap& tap = *row.tap;
    if (tap.kind != "ptap") throw Error(origin, "ring draws ptap only, not " + tap.kind);

    Rect box;
    bool first = true;
    for (const auto& name : ring.devices) {
      auto found = device_boxes.find(name);
      if (found == device_boxes.end()) throw Error(origin, "ring around unknown device " + name);
      box = first ? found->second : bounding(box, found->second);
      first = false;
    }

    for (Length value : {tap.width, tap.metal}) {
      if (value % (2 * grid)) throw Error(origin, "half of tap width " + format_um(value) + " is off the grid (grid)");
    }
    const Rect inner = bloated(box, tap.clear, tap.clear);
    const Rect outer = bloated(inner, tap.width, tap.width);
    inside_cell(bloated(outer, tap.psd, tap.psd), origin, "ring");
    for (const auto& side : frame(outer, inner)) add("Activ.drawing", ring.net, side, Kind::ring, origin, false);

    // Metal1 centred on the Activ ring; under 0.3 um it keeps the narrow Metal1 space
    const Rect centre_line = bloated(inner, tap.width / 2, tap.width / 2);
    for (const auto& side : frame(bloated(centre_line, tap.metal / 2, tap.metal / 2),
                                  bloated(centre_line, -tap.metal / 2, -tap.metal / 2))) {
      add("Metal1.drawing", ring.net, side, Kind::ring, origin, false);
    }
    for (const auto& side : frame(bloated(outer, tap.psd, tap.psd), bloated(inner, -tap.psd, -tap.psd))) {
      add("pSD.drawing", ring.net, side, Kind::ring, origin, false);
    }
    layout.widths.push_back(WidthRecord{1, tap.metal, "ring", origin});
    outline_contacts(centre_line, tap.width, tap.metal, ring.net, origin);
  }
}

// SUBSTRATE TIES
// An npn13G2 PCell draws its substrate tie as bare Activ under pSD. The tie gets Metal1 and contacts on
// the centre line of its Activ, as a ring does. Its Activ becomes a terminal of the device on the net,
// so that the checks see the contacts land; the GDS keeps the PCell's own Activ only.
void Expander::ties() {
  for (const auto& tie : cell.ties) {
    const Origin origin = cell.at(tie.line);
    if (!row.tap) throw Error(origin, "the template has no tap statement for tie");
    const Tap& tap = *row.tap;
    for (const auto& name : tie.devices) {
      auto found = device_places.find(name);
      if (found == device_places.end()) throw Error(origin, "tie on unknown device " + name);
      const auto& [transform, data] = found->second;
      if (!data->has_tie) throw Error(origin, "device " + name + " (" + data->pcell + ") has no substrate tie");
      const Length* o = data->tie_outer;
      const Length* n = data->tie_inner;
      const Rect outer = transform.apply(make_rect(o[0], o[1], o[2], o[3]));
      const Rect inner = transform.apply(make_rect(n[0], n[1], n[2], n[3]));
      const Length widths[4] = {left(inner) - left(outer), right(outer) - right(inner),
                                bottom(inner) - bottom(outer), top(outer) - top(inner)};
      const Length width = *std::min_element(widths, widths + 4);
      if (*std::max_element(widths, widths + 4) != width || width % (2 * grid)) {
        throw Error(origin, "the substrate tie of " + name + " is not one width on the grid all round");
      }
      if (!tied.insert(name).second) throw Error(origin, "tie on device " + name + " a second time");
      DevicePart part;
      part.device = name;
      part.terminal = "tie";
      part.net = tie.net;
      part.layer = "Activ.drawing";
      part.key = kit.layers.get(part.layer);
      part.origin = origin;
      part.region = region_of(frame(outer, inner));
      layout.parts.push_back(part);
      const Rect centre_line = bloated(inner, width / 2, width / 2);
      for (const auto& side : frame(bloated(centre_line, tap.metal / 2, tap.metal / 2),
                                    bloated(centre_line, -tap.metal / 2, -tap.metal / 2))) {
        add("Metal1.drawing", tie.net, side, Kind::ring, origin, false);
      }
      layout.widths.push_back(WidthRecord{1, tap.metal, "tie", origin});
      outline_contacts(centre_line, width, tap.metal, tie.net, origin);
    }
  }
}

// Contacts on a ring's centre line, one in each corner and at most the tap pitch apart along each side.
void Expander::outline_contacts(const Rect& centre_line, Length activ_width, Length metal_width,
                                const std::string& net, const Origin& origin) {
  const Tap& tap = *row.tap;
  const Length size = rules.length("Cnt_a");
  if (size % (2 * grid)) throw Error(origin, "half of Cnt_a " + format_um(size) + " is off the grid");
  if (activ_width - size < 2 * rules.length("Cnt_c")) {
    throw Error(origin, "tap width " + format_um(activ_width) + " leaves less than Cnt_c " +
                            format_um(rules.length("Cnt_c")) + " of Activ beside a contact (Cnt_c)");
  }
  if (metal_width - size < 2 * rules.length("M1_c")) {
    throw Error(origin, "tap metal " + format_um(metal_width) + " leaves less than M1_c " +
                            format_um(rules.length("M1_c")) + " of Metal1 beside a contact (M1_c)");
  }
  const Length least = size + rules.length("Cnt_b");
  const Point corners[4] = {{left(centre_line), bottom(centre_line)}, {right(centre_line), bottom(centre_line)},
                            {right(centre_line), top(centre_line)}, {left(centre_line), top(centre_line)}};
  for (int s = 0; s < 4; ++s) {
    const Point a = corners[s];
    const Point b = corners[(s + 1) % 4];
    const Length length = std::abs(b.x - a.x) + std::abs(b.y - a.y);
    const Length steps = length / grid;
    std::vector<Length> offsets;
    for (Length n = std::max<Length>(1, ceil_div(length, tap.pitch));; ++n) {
      offsets.clear();
      Length widest = 0;
      for (Length i = 0; i <= n; ++i) {
        offsets.push_back((2 * i * steps + n) / (2 * n) * grid);
        if (i > 0) widest = std::max(widest, offsets[i] - offsets[i - 1]);
      }
      if (widest <= tap.pitch || n > steps) break;
    }
    Length narrowest = length;
    for (size_t i = 1; i < offsets.size(); ++i) narrowest = std::min(narrowest, offsets[i] - offsets[i - 1]);
    if (narrowest < least) {
      throw Error(origin, "ring side of " + format_um(length) + " um cannot hold contacts at most " +
                              format_um(tap.pitch) + " apart and at least Cnt_a + Cnt_b " + format_um(least) +
                              " apart (Cnt_b)");
    }
    RingSide side;
    side.origin = origin;
    side.pitch = tap.pitch;
    for (Length offset : offsets) {
      Point centre{a.x + (b.x > a.x ? offset : b.x < a.x ? -offset : 0),
                   a.y + (b.y > a.y ? offset : b.y < a.y ? -offset : 0)};
      side.centres.push_back(centre);
      if (contacts_placed.insert({centre.x, centre.y, net}).second) {
        add("Cont.drawing", net,
            make_rect(centre.x - size / 2, centre.y - size / 2, centre.x + size / 2, centre.y + size / 2),
            Kind::cut, origin, false);
      }
    }
    layout.ring_sides.push_back(side);
  }
}

// PINS
void Expander::pins() {
  for (const auto& pin : cell.pins) {
    const Origin origin = cell.at(pin.line);
    Rect rect = make_rect(pin.first.x, pin.first.y, pin.second.x, pin.second.y);
    if (width_of(rect) == 0 || height_of(rect) == 0) throw Error(origin, "pin rectangle has no area");
    inside_cell(rect, origin, "pin");
    if (pin.layer == "Metal2") {
      const Length half = ceil_div(rules.length("Mn_a"), 2);
      auto found = row.tracks.find("Metal2");
      if (found == row.tracks.end()) throw Error(origin, "the template has no tracks Metal2");
      const Tracks& tracks = found->second;
      Length n = ceil_div(left(rect) + half - tracks.offset, tracks.pitch);
      Length x = tracks.offset + n * tracks.pitch;
      if (x + half > right(rect)) {
        throw Error(origin, "Metal2 pin " + describe(rect) +
                                " holds no Metal2 track with room for a wire of Mn_a " +
                                format_um(rules.length("Mn_a")));
      }
    }
    add(pin.layer + ".drawing", pin.net, rect, Kind::pin, origin, false);
    add(pin.layer + ".pin", pin.net, rect, Kind::pin_mark, origin, false);
    label(pin.layer, pin.net, centre_of(rect));
    PinPort port;
    port.net = pin.net;
    port.metal = pin.layer;
    port.rect = rect;
    port.use = "signal";
    port.direction = pin.direction;
    port.origin = origin;
    layout.ports.push_back(port);
    const int conductor = conductor_index(pin.layer);
    layout.widths.push_back(WidthRecord{conductor, std::min(width_of(rect), height_of(rect)), "pin", origin});
  }
}

// RESERVED BANDS AND KEEP-OUTS
void Expander::bands() {
  for (const auto& reserve : row.reserves) {
    const Origin origin = row.at(reserve.line);
    const int conductor = conductor_index(reserve.layer);
    const Length half = ceil_div(rules.length(width_key(conductor)), 2);
    const Length low = row.track(reserve.layer, reserve.from, origin) - half;
    const Length high = row.track(reserve.layer, reserve.to, origin) + half;
    Rect rect = horizontal(conductor) ? make_rect(0, low, cell.width, high)
                                      : make_rect(low, 0, high, row.height);
    layout.reserves.push_back(Band{reserve.layer, rect, reserve.name, origin});
  }
  for (const auto& keepout : cell.keepouts) {
    const Origin origin = cell.at(keepout.line);
    if (!kit.layers.has(keepout.layer + ".drawing")) {
      throw Error(origin, "keepout layer " + keepout.layer + " is not in " + kit.layers.file());
    }
    Rect rect = make_rect(keepout.first.x, keepout.first.y, keepout.second.x, keepout.second.y);
    if (width_of(rect) == 0 || height_of(rect) == 0) throw Error(origin, "keepout rectangle has no area");
    inside_cell(rect, origin, "keepout");
    layout.keepouts.push_back(Band{keepout.layer, rect, "keepout", origin});
  }
}

// VIAS AND PADS
void Expander::via(const ViaRequest& request) {
  const Origin& origin = request.origin;
  Length pitch = 0;
  for (int k = request.lower; k < request.upper; ++k) {
    const CutRule rule = cut_rule(k);
    const Length size = rules.length(rule.size_key);
    if (size % (2 * grid)) {
      throw Error(origin, "half of " + rule.size_key + " " + format_um(size) + " is off the grid");
    }
    Length space = rules.length(rule.space_key);
    if (!rule.array_count_key.empty() && request.via.cols > rules.count(rule.array_count_key) &&
        request.via.rows > rules.count(rule.array_count_key)) {
      space = std::max(space, rules.length(rule.array_space_key));
    }
    pitch = std::max(pitch, size + space);
  }
  const Length dx = request.via.pitch_given ? request.via.dx : pitch;
  const Length dy = request.via.pitch_given ? request.via.dy : pitch;

  // the array's extent and pitch before any cut is drawn, so that its size is bounded by the cell
  Length widest = 0;
  for (int k = request.lower; k < request.upper; ++k) {
    const CutRule rule = cut_rule(k);
    const Length size = rules.length(rule.size_key);
    const Length space = rules.length(rule.space_key);
    widest = std::max(widest, size);
    for (const auto& [count, step, axis] : {std::make_tuple(request.via.cols, dx, "DX"),
                                            std::make_tuple(request.via.rows, dy, "DY")}) {
      if (count > 1 && step < size + space) {
        throw Error(origin, std::string(axis) + " " + format_um(step) + " leaves " + format_um(step - size) +
                                " between " + cut_name(k) + " cuts, below " + rule.space_key + " " +
                                format_um(space));
      }
    }
  }
  const Length reach = widest / 2;
  inside_cell(make_rect(request.via.at.x - reach, request.via.at.y - reach,
                        request.via.at.x + static_cast<Length>(request.via.cols - 1) * dx + reach,
                        request.via.at.y + static_cast<Length>(request.via.rows - 1) * dy + reach),
              origin, "via array of " + std::to_string(request.via.cols) + " by " + std::to_string(request.via.rows));

  std::vector<Rect> boxes(cut_count);
  for (int k = request.lower; k < request.upper; ++k) {
    const Length size = rules.length(cut_rule(k).size_key);
    const Length half = size / 2;
    for (int i = 0; i < request.via.cols; ++i) {
      for (int j = 0; j < request.via.rows; ++j) {
        const Length x = request.via.at.x + i * dx;
        const Length y = request.via.at.y + j * dy;
        add(cut_name(k) + ".drawing", request.via.net, make_rect(x - half, y - half, x + half, y + half),
            Kind::cut, origin, request.from_template);
      }
    }
    boxes[k] = make_rect(request.via.at.x - half, request.via.at.y - half,
                         request.via.at.x + (request.via.cols - 1) * dx + half,
                         request.via.at.y + (request.via.rows - 1) * dy + half);
    layout.arrays.push_back(CutArray{k, request.via.cols, request.via.rows, dx, dy, origin});
  }

  for (int c = request.lower; c <= request.upper; ++c) {
    Pad pad;
    pad.conductor = c;
    pad.net = request.via.net;
    pad.extend = request.via.extend;
    pad.origin = origin;
    pad.from_template = request.from_template;
    if (c > request.lower) pad.levels.push_back(Level{boxes[c - 1], enclosure_above(rules, c - 1)});
    if (c < request.upper) pad.levels.push_back(Level{boxes[c], enclosure_below(rules, c)});
    pad.rect = nominal(pad);
    pads.push_back(pad);
  }
}

Rect Expander::widened(Rect rect, int conductor) const {
  const Length least = rules.length(width_key(conductor));
  const Length grow_x = width_of(rect) < least ? half_up(least - width_of(rect)) : 0;
  const Length grow_y = height_of(rect) < least ? half_up(least - height_of(rect)) : 0;
  return bloated(rect, grow_x, grow_y);
}

// Minimum pad: the end cap along the layer's preferred direction.
Rect Expander::nominal(const Pad& pad) const {
  const bool along_x = horizontal(pad.conductor);
  Rect rect;
  bool first = true;
  for (const auto& level : pad.levels) {
    const Length enclose_x = along_x ? level.enclosure.end : level.enclosure.side;
    const Length enclose_y = along_x ? level.enclosure.side : level.enclosure.end;
    Rect part = bloated(level.box, enclose_x, enclose_y);
    rect = first ? part : bounding(rect, part);
    first = false;
  }
  return widened(rect, pad.conductor);
}

// A pad extended one way keeps its fixed end at the side enclosure and takes the end cap
// across, so that the fixed end can sit flush at a margin.
Rect Expander::lengthened(const Pad& pad, Area least) const {
  const bool along_x = horizontal(pad.conductor);
  const bool one_way = along_x ? (pad.extend == "left" || pad.extend == "right")
                               : (pad.extend == "up" || pad.extend == "down");
  if (!one_way) {
    const Rect rect = pad.rect;
    const Length cross = along_x ? height_of(rect) : width_of(rect);
    const Length length = along_x ? width_of(rect) : height_of(rect);
    const Length needed = ceil_div(least, cross);
    if (needed <= length) return rect;
    const Length grow = half_up(needed - length);
    return along_x ? bloated(rect, grow, 0) : bloated(rect, 0, grow);
  }

  Length cross_low = 0, cross_high = 0, fixed = 0, far = 0;
  bool first = true;
  const bool forward = pad.extend == "right" || pad.extend == "up";
  for (const auto& level : pad.levels) {
    const Rect& box = level.box;
    const Length end = level.enclosure.end;
    const Length side = level.enclosure.side;
    const Length low = (along_x ? bottom(box) : left(box)) - end;
    const Length high = (along_x ? top(box) : right(box)) + end;
    const Length start = forward ? (along_x ? left(box) : bottom(box)) - side
                                 : (along_x ? right(box) : top(box)) + side;
    const Length stop = forward ? (along_x ? right(box) : top(box)) + end
                                : (along_x ? left(box) : bottom(box)) - end;
    if (first) {
      cross_low = low, cross_high = high, fixed = start, far = stop;
    } else {
      cross_low = std::min(cross_low, low);
      cross_high = std::max(cross_high, high);
      fixed = forward ? std::min(fixed, start) : std::max(fixed, start);
      far = forward ? std::max(far, stop) : std::min(far, stop);
    }
    first = false;
  }
  const Length least_width = rules.length(width_key(pad.conductor));
  if (cross_high - cross_low < least_width) {
    const Length grow = half_up(least_width - (cross_high - cross_low));
    cross_low -= grow;
    cross_high += grow;
  }
  const Length length = std::max(std::abs(far - fixed),
                                 round_up(ceil_div(least, cross_high - cross_low), grid));
  const Length other = forward ? fixed + length : fixed - length;
  return along_x ? make_rect(fixed, cross_low, other, cross_high)
                 : make_rect(cross_low, fixed, cross_high, other);
}

Region Expander::existing_metal(int conductor, const std::string& net) const {
  const std::string layer = conductor_name(conductor) + ".drawing";
  std::vector<Rect> rects;
  for (const auto& shape : layout.shapes) {
    if (shape.layer == layer && shape.net == net && shape.kind != Kind::pad &&
        shape.kind != Kind::pin_mark) {
      rects.push_back(shape.rect);
    }
  }
  Region region = region_of(rects);
  const LayerKey key = kit.layers.get(layer);
  for (const auto& part : layout.parts) {
    if (!part.terminal.empty() && part.net == net && part.key == key) region = united(region, part.region);
  }
  return region;
}

void Expander::settle_pads() {
  // no pad where the net's metal already encloses the cuts as the rules ask
  std::map<std::pair<int, std::string>, Region> existing;
  for (auto& pad : pads) {
    auto slot = std::make_pair(pad.conductor, pad.net);
    if (!existing.count(slot)) existing[slot] = existing_metal(pad.conductor, pad.net);
    const Region& metal = existing[slot];
    bool enclosed = !metal.empty();
    for (const auto& level : pad.levels) {
      const Enclosure& e = level.enclosure;
      if (!contains(metal, bloated(level.box, e.end, e.side)) &&
          !contains(metal, bloated(level.box, e.side, e.end))) {
        enclosed = false;
      }
    }
    pad.skipped = enclosed;
  }

  // lengthen a pad whose merged piece of metal is below the minimum area
  std::map<std::pair<int, std::string>, Region> merged = existing;
  for (const auto& pad : pads) {
    if (pad.skipped) continue;
    auto& region = merged[std::make_pair(pad.conductor, pad.net)];
    region = united(region, region_of(pad.rect));
  }
  std::map<std::pair<int, std::string>, std::vector<Polygon>> pieces;
  for (auto& pad : pads) {
    if (pad.skipped) continue;
    const std::string key = area_key(pad.conductor);
    if (key.empty()) continue;
    auto slot = std::make_pair(pad.conductor, pad.net);
    if (!pieces.count(slot)) pieces[slot] = pieces_of(merged[slot]);
    const Area least = rules.area(key);
    for (const auto& piece : pieces[slot]) {
      if (contains(piece, centre_of(pad.rect)) && area_of(piece) < least) {
        pad.rect = lengthened(pad, least);
        break;
      }
    }
  }

  for (const auto& pad : pads) {
    if (pad.skipped) continue;
    add(conductor_name(pad.conductor) + ".drawing", pad.net, pad.rect, Kind::pad, pad.origin,
        pad.from_template);
    layout.widths.push_back(WidthRecord{pad.conductor, std::min(width_of(pad.rect), height_of(pad.rect)),
                                        "pad", pad.origin});
  }
}

}  // namespace

Length edge_margin(const Kit& kit, const std::string& layer_name, size_t level) {
  const auto levels = margin_levels(kit.rules, layer_name);
  if (levels.empty()) return 0;
  Length space = levels[0].space;
  if (level < levels.size()) space = std::max(space, levels[level].space);
  return round_up(ceil_div(space, 2), kit.grid());
}

Layout expand(const Kit& kit, const Template& row, const Cell& cell, const DeviceSet& devices) {
  return Expander(kit, row, cell, devices).run();
}

}  // namespace lupgen
