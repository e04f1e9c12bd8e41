#include "sym.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>

#include "stack.hpp"

namespace lupgen {

namespace {

struct Statement {
  int line = 0;
  std::vector<std::string> words;
};

struct Source {
  std::string file;
  std::vector<Statement> statements;
  int last_line = 0;
};

Source read_source(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw Error(path + ": cannot read");
  Source source;
  source.file = path;
  std::string text;
  int line = 0;
  while (std::getline(input, text)) {
    ++line;
    auto hash = text.find('#');
    if (hash != std::string::npos) text.erase(hash);
    Statement statement;
    statement.line = line;
    std::string word;
    for (char ch : text) {
      if (std::isspace(static_cast<unsigned char>(ch))) {
        if (!word.empty()) statement.words.push_back(word);
        word.clear();
      } else {
        word += ch;
      }
    }
    if (!word.empty()) statement.words.push_back(word);
    if (!statement.words.empty()) source.statements.push_back(statement);
  }
  source.last_line = std::max(line, 1);
  return source;
}

bool all_digits(const std::string& text) {
  return !text.empty() && std::all_of(text.begin(), text.end(),
                                      [](char ch) { return std::isdigit(static_cast<unsigned char>(ch)); });
}

// COORDINATES AND NUMBERS
class Reader {
 public:
  Reader(const Template& row, std::string file, std::vector<std::pair<Length, int>>& coordinates)
      : row(row), file(std::move(file)), coordinates(coordinates) {}

  Origin at(int line) const { return Origin{file, line}; }

  Length number(const std::string& word, int line, const std::string& what) const {
    std::optional<Length> value;
    try {
      value = parse_um(word);
    } catch (const Error& error) {
      throw Error(at(line), error.what());
    }
    if (!value) throw Error(at(line), what + " '" + word + "' is not a number");
    return *value;
  }

  Length positive(const std::string& word, int line, const std::string& what) const {
    Length value = number(word, line, what);
    if (value <= 0) throw Error(at(line), what + " '" + word + "' must be positive");
    return value;
  }

  long long integer(const std::string& word, int line, const std::string& what,
                    long long least) const {
    if (!all_digits(word) || word.size() > 9) {
      throw Error(at(line), what + " '" + word + "' is not a whole number");
    }
    long long value = std::stoll(word);
    if (value < least) {
      throw Error(at(line), what + " '" + word + "' must be at least " + std::to_string(least));
    }
    return value;
  }

  // number, sN, cN or rN, with an optional +D or -D
  Length coordinate(const std::string& word, char axis, int line) {
    if (word.empty()) throw Error(at(line), "empty coordinate");
    std::string base = word;
    std::string offset;
    size_t split = word.find_first_of("+-", 1);
    if (split != std::string::npos) {
      base = word.substr(0, split);
      offset = word.substr(split);
    }

    Length value = 0;
    char form = base[0];
    if ((form == 's' || form == 'c' || form == 'r') && all_digits(base.substr(1))) {
      long long n = integer(base.substr(1), line, "track number", 0);
      if (form == 'r' && axis != 'y') throw Error(at(line), word + ": rN is a y coordinate");
      if (form != 'r' && axis != 'x') throw Error(at(line), word + ": sN and cN are x coordinates");
      if (form == 's') {
        value = n * row.site_width;
      } else if (form == 'c') {
        value = row.track("Metal2", n, at(line));
      } else {
        value = row.track(row.tracks.count("Metal1") ? "Metal1" : "Metal3", n, at(line));
      }
    } else {
      value = number(base, line, "coordinate");
    }
    if (!offset.empty()) {
      if (offset.size() < 2 || !(std::isdigit(static_cast<unsigned char>(offset[1])) || offset[1] == '.')) {
        throw Error(at(line), "coordinate '" + word + "' is garbled");
      }
      Length delta = number(offset.substr(1), line, "offset");
      value += offset[0] == '-' ? -delta : delta;
    }
    coordinates.emplace_back(value, line);
    return value;
  }

  Point point(const std::string& word, int line) {
    auto comma = word.find(',');
    if (comma == std::string::npos || word.find(',', comma + 1) != std::string::npos) {
      throw Error(at(line), "point '" + word + "' is not X,Y");
    }
    Point p;
    p.x = coordinate(word.substr(0, comma), 'x', line);
    p.y = coordinate(word.substr(comma + 1), 'y', line);
    return p;
  }

 private:
  const Template& row;
  std::string file;
  std::vector<std::pair<Length, int>>& coordinates;
};

void need(const Source& source, const Statement& statement, size_t least, const std::string& form) {
  if (statement.words.size() < least) {
    throw Error(Origin{source.file, statement.line}, "expected " + form);
  }
}

void exactly(const Source& source, const Statement& statement, size_t count, const std::string& form) {
  if (statement.words.size() != count) {
    throw Error(Origin{source.file, statement.line}, "expected " + form);
  }
}

void metal_layer(const Source& source, int line, const std::string& layer) {
  if (!is_metal(conductor_index(layer))) {
    throw Error(Origin{source.file, line}, "'" + layer + "' is not a metal (Metal1 .. TopMetal1)");
  }
}

void check_end(const Source& source, size_t index, const std::string& what) {
  if (index >= source.statements.size()) {
    throw Error(Origin{source.file, source.last_line},
                "the file ends without end: truncated " + what);
  }
  if (index + 1 < source.statements.size()) {
    throw Error(Origin{source.file, source.statements[index + 1].line}, "text after end");
  }
}

void stack_layers(const Source& source, int line, const std::string& lower, const std::string& upper) {
  metal_layer(source, line, lower);
  metal_layer(source, line, upper);
  if (conductor_index(lower) >= conductor_index(upper)) {
    throw Error(Origin{source.file, line}, lower + " is not below " + upper);
  }
}

// Every routed net must be drawn somewhere else in the cell or the template, and be named once.
void check_routes(const Cell& cell, const Template& row) {
  std::set<std::string> known;
  for (const auto& strap : row.straps) known.insert(strap.net);
  for (const auto& device : cell.devices) {
    for (const auto& pin : device.pins) known.insert(pin.second);
  }
  for (const auto& strap : cell.straps) known.insert(strap.net);
  for (const auto& via : cell.vias) known.insert(via.net);
  for (const auto& ring : cell.rings) known.insert(ring.net);
  for (const auto& tie : cell.ties) known.insert(tie.net);
  for (const auto& pin : cell.pins) known.insert(pin.net);
  std::set<std::string> routed;
  for (const auto& route : cell.routes) {
    const Origin origin{cell.file, route.line};
    for (const auto& net : route.nets) {
      if (!known.count(net)) throw Error(origin, "route names net " + net + ", which nothing in the cell draws");
      if (!routed.insert(net).second) throw Error(origin, "net " + net + " is routed twice");
    }
  }
}

}  // namespace

Length Template::track(const std::string& layer, long long n, const Origin& origin) const {
  auto found = tracks.find(layer);
  if (found == tracks.end()) throw Error(origin, "the template has no tracks " + layer);
  return found->second.offset + n * found->second.pitch;
}

// TEMPLATE
Template parse_template(const std::string& path) {
  Source source = read_source(path);
  Template row;
  row.file = path;
  Reader reader(row, path, row.coordinates);

  if (source.statements.empty()) {
    throw Error(Origin{path, source.last_line}, "empty template: expected site");
  }
  size_t index = 0;
  for (; index < source.statements.size(); ++index) {
    const Statement& s = source.statements[index];
    const auto& w = s.words;
    const Origin origin{path, s.line};
    if (index == 0 && w[0] != "site") throw Error(origin, "a template starts with site");

    if (w[0] == "end") {
      exactly(source, s, 1, "end alone");
      break;
    } else if (w[0] == "site") {
      if (index != 0) throw Error(origin, "second site statement");
      exactly(source, s, 4, "site NAME WIDTH HEIGHT");
      row.site = w[1];
      row.site_width = reader.positive(w[2], s.line, "site width");
      row.height = reader.positive(w[3], s.line, "site height");
      row.coordinates.emplace_back(row.site_width, s.line);
      row.coordinates.emplace_back(row.height, s.line);
      row.site_line = s.line;
    } else if (w[0] == "tracks") {
      exactly(source, s, 4, "tracks LAYER PITCH OFFSET");
      metal_layer(source, s.line, w[1]);
      if (row.tracks.count(w[1])) throw Error(origin, "second tracks statement for " + w[1]);
      Tracks tracks;
      tracks.pitch = reader.positive(w[2], s.line, "pitch");
      tracks.offset = reader.number(w[3], s.line, "offset");
      tracks.line = s.line;
      row.coordinates.emplace_back(tracks.pitch, s.line);
      row.coordinates.emplace_back(tracks.offset, s.line);
      if ((w[1] == "Metal1" || w[1] == "Metal3")) {
        const std::string other = w[1] == "Metal1" ? "Metal3" : "Metal1";
        auto found = row.tracks.find(other);
        if (found != row.tracks.end() &&
            (found->second.pitch != tracks.pitch || found->second.offset != tracks.offset)) {
          throw Error(origin, "Metal1 and Metal3 tracks must match, since rN names both");
        }
      }
      row.tracks[w[1]] = tracks;
    } else if (w[0] == "strap") {
      exactly(source, s, 7, "strap NET LAYER WIDTH across Y USE");
      if (w[4] != "across") throw Error(origin, "expected strap NET LAYER WIDTH across Y USE");
      metal_layer(source, s.line, w[2]);
      TemplateStrap strap;
      strap.net = w[1];
      strap.layer = w[2];
      strap.width = reader.positive(w[3], s.line, "width");
      strap.y = reader.coordinate(w[5], 'y', s.line);
      strap.use = w[6];
      if (strap.use != "power" && strap.use != "ground" && strap.use != "signal") {
        throw Error(origin, "USE '" + strap.use + "' is not power, ground or signal");
      }
      strap.line = s.line;
      row.straps.push_back(strap);
    } else if (w[0] == "railvia") {
      if (!(w.size() == 9 || w.size() == 11) || w[5] != "every" || w[7] != "from") {
        throw Error(origin, "expected railvia NET LOWER UPPER Y every N from K [extend up|down]");
      }
      RailVia via;
      via.net = w[1];
      via.lower = w[2];
      via.upper = w[3];
      stack_layers(source, s.line, via.lower, via.upper);
      via.y = reader.coordinate(w[4], 'y', s.line);
      via.every = static_cast<int>(reader.integer(w[6], s.line, "every", 1));
      via.from = static_cast<int>(reader.integer(w[8], s.line, "from", 0));
      if (w.size() == 11) {
        if (w[9] != "extend" || (w[10] != "up" && w[10] != "down")) {
          throw Error(origin, "expected extend up or extend down");
        }
        via.extend = w[10];
      }
      via.line = s.line;
      row.railvias.push_back(via);
    } else if (w[0] == "reserve") {
      exactly(source, s, 5, "reserve LAYER FROM TO NAME");
      metal_layer(source, s.line, w[1]);
      Reserve reserve;
      reserve.layer = w[1];
      reserve.from = static_cast<int>(reader.integer(w[2], s.line, "track", 0));
      reserve.to = static_cast<int>(reader.integer(w[3], s.line, "track", 0));
      if (reserve.to < reserve.from) throw Error(origin, "reserve runs from a higher track to a lower one");
      reserve.name = w[4];
      reserve.line = s.line;
      row.reserves.push_back(reserve);
    } else if (w[0] == "tap") {
      exactly(source, s, 12, "tap KIND width W metal M pitch P psd E clear C");
      if (w[2] != "width" || w[4] != "metal" || w[6] != "pitch" || w[8] != "psd" || w[10] != "clear") {
        throw Error(origin, "expected tap KIND width W metal M pitch P psd E clear C");
      }
      if (row.tap) throw Error(origin, "second tap statement");
      Tap tap;
      tap.kind = w[1];
      tap.width = reader.positive(w[3], s.line, "width");
      tap.metal = reader.positive(w[5], s.line, "metal");
      tap.pitch = reader.positive(w[7], s.line, "pitch");
      tap.psd = reader.number(w[9], s.line, "psd");
      tap.clear = reader.number(w[11], s.line, "clear");
      for (Length value : {tap.width, tap.metal, tap.pitch, tap.psd, tap.clear}) {
        row.coordinates.emplace_back(value, s.line);
      }
      tap.line = s.line;
      row.tap = tap;
    } else {
      throw Error(origin, "unknown template statement '" + w[0] + "'");
    }
  }
  check_end(source, index, "template");
  return row;
}

// CELL
Cell parse_cell(const std::string& path, const Template& row) {
  Source source = read_source(path);
  Cell cell;
  cell.file = path;
  Reader reader(row, path, cell.coordinates);
  std::set<std::string> device_names;

  if (source.statements.empty()) {
    throw Error(Origin{path, source.last_line}, "empty cell file: expected cell");
  }
  size_t index = 0;
  for (; index < source.statements.size(); ++index) {
    const Statement& s = source.statements[index];
    const auto& w = s.words;
    const Origin origin{path, s.line};
    if (index == 0 && w[0] != "cell") throw Error(origin, "a cell file starts with cell");

    if (w[0] == "end") {
      exactly(source, s, 1, "end alone");
      break;
    } else if (w[0] == "cell") {
      if (index != 0) throw Error(origin, "second cell statement");
      exactly(source, s, 2, "cell NAME");
      cell.name = w[1];
      cell.name_line = s.line;
    } else if (w[0] == "width") {
      exactly(source, s, 2, "width N");
      if (cell.sites) throw Error(origin, "second width statement");
      cell.sites = static_cast<int>(reader.integer(w[1], s.line, "width", 1));
      if (cell.sites > max_sites) {
        throw Error(origin, "width " + w[1] + " is over " + std::to_string(max_sites) + " sites");
      }
      cell.width = cell.sites * row.site_width;
    } else if (w[0] == "device") {
      need(source, s, 6, "device NAME PCELL at X,Y ORIENT KEY=VALUE ... pins TERM=NET ...");
      if (w[3] != "at") throw Error(origin, "expected device NAME PCELL at X,Y ORIENT ...");
      DeviceStatement device;
      device.name = w[1];
      device.pcell = w[2];
      device.at = reader.point(w[4], s.line);
      device.orient = w[5];
      static const std::set<std::string> orients = {"R0", "R90", "R180", "R270", "MX", "MY"};
      if (!orients.count(device.orient)) {
        throw Error(origin, "orientation '" + device.orient + "' is not R0, R90, R180, R270, MX or MY");
      }
      if (!device_names.insert(device.name).second) throw Error(origin, "second device " + device.name);
      bool in_pins = false;
      for (size_t i = 6; i < w.size(); ++i) {
        if (w[i] == "pins") {
          if (in_pins) throw Error(origin, "pins given twice");
          in_pins = true;
          continue;
        }
        auto equal = w[i].find('=');
        if (equal == std::string::npos || equal == 0 || equal + 1 == w[i].size()) {
          throw Error(origin, "'" + w[i] + "' is not KEY=VALUE");
        }
        auto entry = std::make_pair(w[i].substr(0, equal), w[i].substr(equal + 1));
        auto& list = in_pins ? device.pins : device.params;
        for (const auto& other : list) {
          if (other.first == entry.first) throw Error(origin, entry.first + " given twice");
        }
        list.push_back(entry);
      }
      if (!in_pins || device.pins.empty()) throw Error(origin, "device " + device.name + " has no pins");
      device.line = s.line;
      cell.devices.push_back(device);
    } else if (w[0] == "strap") {
      need(source, s, 6, "strap NET LAYER WIDTH P1 P2 [P3 ...]");
      metal_layer(source, s.line, w[2]);
      StrapStatement strap;
      strap.net = w[1];
      strap.layer = w[2];
      strap.width = reader.positive(w[3], s.line, "width");
      for (size_t i = 4; i < w.size(); ++i) strap.points.push_back(reader.point(w[i], s.line));
      strap.line = s.line;
      cell.straps.push_back(strap);
    } else if (w[0] == "via") {
      need(source, s, 5, "via NET LOWER UPPER P [array COLS ROWS [DX DY]] [extend DIRECTION]");
      ViaStatement via;
      via.net = w[1];
      via.lower = w[2];
      via.upper = w[3];
      stack_layers(source, s.line, via.lower, via.upper);
      via.at = reader.point(w[4], s.line);
      size_t i = 5;
      if (i < w.size() && w[i] == "array") {
        if (i + 2 >= w.size()) throw Error(origin, "expected array COLS ROWS [DX DY]");
        via.cols = static_cast<int>(reader.integer(w[i + 1], s.line, "columns", 1));
        via.rows = static_cast<int>(reader.integer(w[i + 2], s.line, "rows", 1));
        i += 3;
        if (i < w.size() && w[i] != "extend") {
          if (i + 1 >= w.size()) throw Error(origin, "expected array COLS ROWS DX DY");
          via.pitch_given = true;
          via.dx = reader.number(w[i], s.line, "DX");
          via.dy = reader.number(w[i + 1], s.line, "DY");
          if (via.dx < 0 || via.dy < 0) throw Error(origin, "DX and DY must not be negative");
          cell.coordinates.emplace_back(via.dx, s.line);
          cell.coordinates.emplace_back(via.dy, s.line);
          i += 2;
        }
      }
      if (i < w.size() && w[i] == "extend") {
        if (i + 1 >= w.size()) throw Error(origin, "expected extend up, down, left or right");
        via.extend = w[i + 1];
        if (via.extend != "up" && via.extend != "down" && via.extend != "left" && via.extend != "right") {
          throw Error(origin, "extend '" + via.extend + "' is not up, down, left or right");
        }
        i += 2;
      }
      if (i != w.size()) throw Error(origin, "unexpected '" + w[i] + "' in via");
      via.line = s.line;
      cell.vias.push_back(via);
    } else if (w[0] == "ring") {
      need(source, s, 4, "ring NET around DEV [DEV ...]");
      if (w[2] != "around") throw Error(origin, "expected ring NET around DEV [DEV ...]");
      RingStatement ring;
      ring.net = w[1];
      ring.devices.assign(w.begin() + 3, w.end());
      ring.line = s.line;
      cell.rings.push_back(ring);
    } else if (w[0] == "tie") {
      need(source, s, 3, "tie NET DEV [DEV ...]");
      TieStatement tie;
      tie.net = w[1];
      tie.devices.assign(w.begin() + 2, w.end());
      tie.line = s.line;
      cell.ties.push_back(tie);
    } else if (w[0] == "pin") {
      if (w.size() != 5 && w.size() != 6) throw Error(origin, "expected pin NET LAYER P1 P2 [input|output|inout]");
      metal_layer(source, s.line, w[2]);
      PinStatement pin;
      pin.net = w[1];
      pin.layer = w[2];
      pin.first = reader.point(w[3], s.line);
      pin.second = reader.point(w[4], s.line);
      if (w.size() == 6) {
        pin.direction = w[5];
        if (pin.direction != "input" && pin.direction != "output" && pin.direction != "inout") {
          throw Error(origin, "direction '" + pin.direction + "' is not input, output or inout");
        }
      }
      pin.line = s.line;
      cell.pins.push_back(pin);
    } else if (w[0] == "keepout") {
      exactly(source, s, 4, "keepout LAYER P1 P2");
      KeepoutStatement keepout;
      keepout.layer = w[1];
      keepout.first = reader.point(w[2], s.line);
      keepout.second = reader.point(w[3], s.line);
      keepout.line = s.line;
      cell.keepouts.push_back(keepout);
    } else if (w[0] == "route") {
      need(source, s, 2, "route NET [NET ...]");
      RouteStatement route;
      route.nets.assign(w.begin() + 1, w.end());
      route.line = s.line;
      cell.routes.push_back(route);
    } else {
      throw Error(origin, "unknown cell statement '" + w[0] + "'");
    }
  }
  check_end(source, index, "cell");
  if (cell.sites == 0) {
    throw Error(Origin{path, source.statements[index].line}, "cell " + cell.name + " has no width");
  }
  check_routes(cell, row);
  return cell;
}

}  // namespace lupgen
