#pragma once

#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "error.hpp"
#include "units.hpp"

namespace lupgen {

struct Point {
  Length x = 0;
  Length y = 0;
};

// TEMPLATE
struct Tracks {
  Length pitch = 0;
  Length offset = 0;
  int line = 0;
};

struct TemplateStrap {
  std::string net;
  std::string layer;
  Length width = 0;
  Length y = 0;
  std::string use;  // power, ground or signal
  int line = 0;
};

struct RailVia {
  std::string net;
  std::string lower;
  std::string upper;
  Length y = 0;
  int every = 0;
  int from = 0;
  std::string extend;
  int line = 0;
};

struct Reserve {
  std::string layer;
  int from = 0;
  int to = 0;
  std::string name;
  int line = 0;
};

struct Tap {
  std::string kind;
  Length width = 0;
  Length metal = 0;
  Length pitch = 0;
  Length psd = 0;
  Length clear = 0;
  int line = 0;
};

struct Template {
  std::string file;
  std::string site;
  Length site_width = 0;
  Length height = 0;
  int site_line = 0;
  std::map<std::string, Tracks> tracks;
  std::vector<TemplateStrap> straps;
  std::vector<RailVia> railvias;
  std::vector<Reserve> reserves;
  std::optional<Tap> tap;
  std::vector<std::pair<Length, int>> coordinates;  // value and line, for the grid check

  Origin at(int line) const { return Origin{file, line}; }
  // Centre of track N of a layer; throws when the template has no tracks for it.
  Length track(const std::string& layer, long long n, const Origin& origin) const;
};

// CELL
// The widest cell, which bounds the tracks, the router's graph and the shapes that a legal cell holds.
constexpr int max_sites = 10000;

struct DeviceStatement {
  std::string name;
  std::string pcell;
  Point at;
  std::string orient;
  std::vector<std::pair<std::string, std::string>> params;
  std::vector<std::pair<std::string, std::string>> pins;  // terminal, net
  int line = 0;
};

struct StrapStatement {
  std::string net;
  std::string layer;
  Length width = 0;
  std::vector<Point> points;
  int line = 0;
};

struct ViaStatement {
  std::string net;
  std::string lower;
  std::string upper;
  Point at;
  int cols = 1;
  int rows = 1;
  bool pitch_given = false;
  Length dx = 0;
  Length dy = 0;
  std::string extend;  // "", up, down, left or right
  int line = 0;
};

struct RingStatement {
  std::string net;
  std::vector<std::string> devices;
  int line = 0;
};

struct TieStatement {
  std::string net;
  std::vector<std::string> devices;
  int line = 0;
};

struct PinStatement {
  std::string net;
  std::string layer;
  Point first;
  Point second;
  std::string direction = "inout";
  int line = 0;
};

struct RouteStatement {
  std::vector<std::string> nets;
  int line = 0;
};

struct KeepoutStatement {
  std::string layer;
  Point first;
  Point second;
  int line = 0;
};

struct Cell {
  std::string file;
  std::string name;
  int name_line = 0;
  int sites = 0;
  Length width = 0;
  std::vector<DeviceStatement> devices;
  std::vector<StrapStatement> straps;
  std::vector<ViaStatement> vias;
  std::vector<RingStatement> rings;
  std::vector<TieStatement> ties;
  std::vector<PinStatement> pins;
  std::vector<KeepoutStatement> keepouts;
  std::vector<RouteStatement> routes;
  std::vector<std::pair<Length, int>> coordinates;

  Origin at(int line) const { return Origin{file, line}; }
};

Template parse_template(const std::string& path);
Cell parse_cell(const std::string& path, const Template& row);

}  // namespace lupgen
