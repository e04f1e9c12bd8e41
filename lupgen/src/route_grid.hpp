#pragma once

#include <map>
#include <string>
#include <vector>

#include "expand.hpp"
#include "kit.hpp"
#include "sym.hpp"

namespace lupgen {

// Router layers: 0 is Metal1 on horizontal tracks, 1 is Metal2 on vertical tracks, Via1 between.
constexpr int route_layers = 2;
int route_conductor(int layer);

struct WireSize {
  Length width = 0;  // across the track
  Length pad = 0;    // length of a Via1 pad along the track
};

struct TrackGrid {
  std::vector<Length> xs;  // Metal2 tracks
  std::vector<Length> ys;  // Metal1 tracks
  long long first_column = 0;  // track numbers of xs[0] and ys[0]
  long long first_row = 0;
  WireSize wire[route_layers];
  Length cut = 0;

  // vertices in row, column, layer order
  size_t vertices() const { return route_layers * xs.size() * ys.size(); }
  size_t vertex(int layer, size_t row, size_t column) const {
    return (row * xs.size() + column) * route_layers + static_cast<size_t>(layer);
  }
  int layer_of(size_t v) const { return static_cast<int>(v % route_layers); }
  size_t row_of(size_t v) const { return v / route_layers / xs.size(); }
  size_t column_of(size_t v) const { return v / route_layers % xs.size(); }
  Point point_of(size_t v) const { return Point{xs[column_of(v)], ys[row_of(v)]}; }

  // footprints, each with the wire's square ends
  Rect square(size_t v) const;
  Rect segment(size_t a, size_t b) const;  // two vertices of one layer on one track
  Rect pad(int layer, size_t row, size_t column) const;
  Rect cut_at(size_t row, size_t column) const;
};

TrackGrid track_grid(const Kit& kit, const Template& row, const Layout& layout);

// A wire joins metal only where their overlap is at least `least` across in one direction;
// a thinner overlap at a corner leaves a neck under the minimum width.
bool firmly_joined(const Region& metal, const Rect& footprint, Length least);

// What a new wire of one net must keep clear of on Metal1, Metal2 and Via1: every other net's
// metal grown by its space (the wide space next to wide parts), the cell edges, keep-outs and
// reserved bands, and same-net metal that it comes near without joining.
class Clearance {
 public:
  Clearance(const Kit& kit, const Layout& layout);

  void add_wire(int layer, const std::string& net, const Rect& rect);
  void add_cut(const std::string& net, const Rect& rect);
  void set_net(const std::string& net);  // the net whose wires are tested next

  bool metal_free(int layer, const Rect& footprint) const;
  bool cut_free(const Rect& cut) const;

  // A via pad is not held to its own net: every vertex square of a path lies in one of its wires,
  // which are, or in a terminal that it joins. Only the pad's end caps escape.
  bool pad_free(int layer, const Rect& pad) const;

  // for messages and tests: the rule that refuses a footprint, "" when it is free
  std::string refusal(int layer, const Rect& footprint, bool own_net = true) const;

 private:
  struct Item {
    Rect rect;
    std::string net;  // never equal to a routed net for device metal and keep-outs
    Length need = 0;
    std::string rule;
  };
  struct Bins {
    Length size = 2000;
    std::vector<Item> items;
    std::map<long long, std::vector<size_t>> slots;
    Length reach = 0;
    void add(const Item& item);
    template <typename Visit>
    bool each_near(const Rect& rect, Visit visit) const;
  };
  struct Piece {
    Rect extents;
    Region region;
    std::vector<Rect> rects;
  };

  const Kit& kit;
  Bins metal[route_layers];
  Bins cuts;
  Length plain[route_layers] = {0, 0};
  Length least[route_layers] = {0, 0};  // minimum width
  std::string plain_key[route_layers];
  Length cut_space = 0;
  Rect inside[route_layers + 1];  // allowed area by the edge margins; the last is Via1
  std::map<std::string, Region> own[route_layers];  // every net's metal, for same-net pieces
  std::string net;
  std::vector<Piece> pieces[route_layers];
};

}  // namespace lupgen
