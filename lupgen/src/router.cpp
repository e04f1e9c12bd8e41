#include "router.hpp"

#include <algorithm>
#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/astar_search.hpp>
#include <boost/graph/filtered_graph.hpp>
#include <map>
#include <numeric>

#include "stack.hpp"

namespace lupgen {

// TERMINALS
std::vector<Terminal> terminals_of(const Kit& kit, const Layout& layout, const std::string& net) {
  std::map<LayerKey, int> conductor_of;
  for (int c = 1; c < conductor_count; ++c) conductor_of[kit.layers.get(conductor_name(c) + ".drawing")] = c;
  std::map<LayerKey, int> cut_of;
  for (int k = 1; k < cut_count; ++k) cut_of[kit.layers.get(cut_name(k) + ".drawing")] = k;

  Region metal[conductor_count];
  for (const auto& shape : layout.shapes) {
    if (shape.net != net || shape.kind == Kind::boundary || shape.kind == Kind::pin_mark) continue;
    auto found = conductor_of.find(shape.key);
    if (found != conductor_of.end()) metal[found->second].insert(shape.rect);
  }
  struct Held {
    std::string what;
    int conductor = 0;
    Region region;
  };
  std::vector<Held> held;
  for (const auto& part : layout.parts) {
    if (part.terminal.empty() || part.net != net) continue;
    auto found = conductor_of.find(part.key);
    if (found == conductor_of.end()) continue;
    metal[found->second] = united(metal[found->second], part.region);
    held.push_back(Held{"device " + part.device + " terminal " + part.terminal, found->second, part.region});
  }

  // pieces per conductor, joined by the net's cuts
  struct Piece {
    int conductor = 0;
    Polygon polygon;
  };
  std::vector<Piece> pieces;
  for (int c = 1; c < conductor_count; ++c) {
    for (const auto& polygon : pieces_of(metal[c])) pieces.push_back(Piece{c, polygon});
  }
  std::vector<size_t> parent(pieces.size());
  std::iota(parent.begin(), parent.end(), 0);
  auto root = [&](size_t u) {
    while (parent[u] != u) u = parent[u] = parent[parent[u]];
    return u;
  };
  auto piece_at = [&](int conductor, const Point& p) -> long {
    for (size_t i = 0; i < pieces.size(); ++i) {
      if (pieces[i].conductor == conductor && contains(pieces[i].polygon, p)) return static_cast<long>(i);
    }
    return -1;
  };
  for (const auto& shape : layout.shapes) {
    if (shape.net != net || shape.kind != Kind::cut) continue;
    auto found = cut_of.find(shape.key);
    if (found == cut_of.end()) continue;
    const Point p = centre_of(shape.rect);
    const long below = piece_at(found->second, p);
    const long above = piece_at(found->second + 1, p);
    if (below >= 0 && above >= 0) parent[root(static_cast<size_t>(below))] = root(static_cast<size_t>(above));
  }

  std::map<size_t, Terminal> groups;
  std::map<size_t, bool> seen;
  for (size_t i = 0; i < pieces.size(); ++i) {
    const size_t r = root(i);
    Terminal& terminal = groups[r];
    const Rect box = extents_of(pieces[i].polygon);
    terminal.extents = seen[r] ? bounding(terminal.extents, box) : box;
    seen[r] = true;
    if (pieces[i].conductor <= route_layers) terminal.metal[pieces[i].conductor - 1].insert(pieces[i].polygon);
  }
  std::vector<Terminal> list;
  for (auto& [r, terminal] : groups) {
    for (const auto& item : held) {
      if (!terminal.what.empty()) break;
      for (size_t i = 0; i < pieces.size(); ++i) {
        if (root(i) != r || pieces[i].conductor != item.conductor) continue;
        Region one;
        one.insert(pieces[i].polygon);
        if (!intersected(one, item.region).empty()) {
          terminal.what = item.what;
          break;
        }
      }
    }
    if (terminal.what.empty()) {
      for (int layer = 0; layer < route_layers && terminal.what.empty(); ++layer) {
        if (!terminal.metal[layer].empty()) {
          terminal.what = conductor_name(route_conductor(layer)) + " at " + describe(extents_of(terminal.metal[layer]));
        }
      }
    }
    if (terminal.what.empty()) terminal.what = "metal at " + describe(terminal.extents);
    list.push_back(std::move(terminal));
  }
  std::sort(list.begin(), list.end(), [](const Terminal& a, const Terminal& b) {
    return std::make_pair(left(a.extents), bottom(a.extents)) < std::make_pair(left(b.extents), bottom(b.extents));
  });
  return list;
}

// SEARCH
namespace {

using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS, boost::no_property,
                                    boost::property<boost::edge_weight_t, long long,
                                                    boost::property<boost::edge_index_t, size_t>>>;
using EdgeProperty = boost::property<boost::edge_weight_t, long long, boost::property<boost::edge_index_t, size_t>>;

struct Usable {
  const std::vector<char>* legal = nullptr;
  const Graph* graph = nullptr;
  template <typename Edge>
  bool operator()(const Edge& edge) const {
    const size_t index = boost::get(boost::edge_index, *graph, edge);
    return index >= legal->size() || (*legal)[index];
  }
};

using View = boost::filtered_graph<Graph, Usable>;

struct Found {
  size_t vertex = 0;
};

struct StopAtGoal : boost::default_astar_visitor {
  const std::vector<char>* goal = nullptr;
  template <typename G>
  void examine_vertex(size_t vertex, const G&) {
    if ((*goal)[vertex]) throw Found{vertex};
  }
};

// Manhattan distance to the nearest box of goal vertices; the edge weights are never shorter.
class Distance : public boost::astar_heuristic<View, long long> {
 public:
  Distance() = default;
  Distance(const TrackGrid* grid, const std::vector<Rect>* boxes, size_t source)
      : grid(grid), boxes(boxes), source(source) {}
  long long operator()(size_t vertex) const {
    if (vertex == source) return 0;
    const Point p = grid->point_of(vertex);
    long long best = -1;
    for (const auto& box : *boxes) {
      const long long d = std::max<Length>(0, std::max(left(box) - p.x, p.x - right(box))) +
                          std::max<Length>(0, std::max(bottom(box) - p.y, p.y - top(box)));
      if (best < 0 || d < best) best = d;
    }
    return std::max(best, 0LL);
  }

 private:
  const TrackGrid* grid = nullptr;
  const std::vector<Rect>* boxes = nullptr;
  size_t source = 0;
};

struct EdgeShape {
  size_t a = 0;
  size_t b = 0;
  bool via = false;
};

struct Wire {
  int layer = 0;  // 0 Metal1, 1 Metal2, 2 Via1
  Rect rect;
};

class Router {
 public:
  Router(const Kit& kit, const Template& row, const Cell& cell, Layout& layout)
      : kit(kit), cell(cell), layout(layout), grid(track_grid(kit, row, layout)) {}

  void run();

 private:
  const Kit& kit;
  const Cell& cell;
  Layout& layout;
  TrackGrid grid;
  Graph graph;
  std::vector<EdgeShape> edges;
  size_t source = 0;
  std::map<std::string, int> route_line;
  std::string unjoined;  // what the last failed net left apart

  void build_graph();
  bool route_net(const std::string& net, Clearance& clearance, std::vector<std::pair<std::string, Wire>>& out);
  std::vector<Wire> draw(const std::vector<size_t>& path) const;
  std::vector<size_t> vertices_on(const Terminal& terminal) const;
};

void Router::build_graph() {
  const size_t count = grid.vertices();
  graph = Graph(count + 1);
  source = count;
  const long long step_x = grid.xs.size() > 1 ? grid.xs[1] - grid.xs[0] : 0;
  const long long step_y = grid.ys.size() > 1 ? grid.ys[1] - grid.ys[0] : 0;
  const long long via_cost = step_x + step_y;
  auto link = [&](size_t a, size_t b, long long weight, bool via) {
    boost::add_edge(a, b, EdgeProperty(weight, boost::property<boost::edge_index_t, size_t>(edges.size())), graph);
    edges.push_back(EdgeShape{a, b, via});
  };
  for (size_t r = 0; r < grid.ys.size(); ++r) {
    for (size_t c = 0; c < grid.xs.size(); ++c) {
      if (c + 1 < grid.xs.size()) link(grid.vertex(0, r, c), grid.vertex(0, r, c + 1), step_x, false);
      if (r + 1 < grid.ys.size()) link(grid.vertex(1, r, c), grid.vertex(1, r + 1, c), step_y, false);
      link(grid.vertex(0, r, c), grid.vertex(1, r, c), via_cost, true);
    }
  }
}

std::vector<size_t> Router::vertices_on(const Terminal& terminal) const {
  std::vector<size_t> list;
  for (int layer = 0; layer < route_layers; ++layer) {
    if (terminal.metal[layer].empty()) continue;
    const Rect box = extents_of(terminal.metal[layer]);
    const Length least = kit.rules.length(width_key(route_conductor(layer)));
    for (size_t r = 0; r < grid.ys.size(); ++r) {
      for (size_t c = 0; c < grid.xs.size(); ++c) {
        const size_t v = grid.vertex(layer, r, c);
        const Rect square = grid.square(v);
        if (overlaps(square, box) && firmly_joined(terminal.metal[layer], square, least)) list.push_back(v);
      }
    }
  }
  return list;
}

std::vector<Wire> Router::draw(const std::vector<size_t>& path) const {
  std::vector<Wire> wires;
  if (path.size() == 1) wires.push_back(Wire{grid.layer_of(path[0]), grid.square(path[0])});
  for (size_t i = 0; i + 1 < path.size(); ++i) {
    const size_t a = path[i];
    const size_t b = path[i + 1];
    if (grid.layer_of(a) == grid.layer_of(b)) {
      wires.push_back(Wire{grid.layer_of(a), grid.segment(a, b)});
      continue;
    }
    const size_t r = grid.row_of(a);
    const size_t c = grid.column_of(a);
    wires.push_back(Wire{0, grid.pad(0, r, c)});
    wires.push_back(Wire{1, grid.pad(1, r, c)});
    wires.push_back(Wire{2, grid.cut_at(r, c)});
  }
  return wires;
}

bool Router::route_net(const std::string& net, Clearance& clearance,
                       std::vector<std::pair<std::string, Wire>>& out) {
  const auto terminals = terminals_of(kit, layout, net);
  if (terminals.size() < 2) return true;
  std::vector<std::vector<size_t>> on(terminals.size());
  for (size_t t = 0; t < terminals.size(); ++t) {
    on[t] = vertices_on(terminals[t]);
    if (on[t].empty()) {
      throw Error(cell.at(route_line[net]), "net " + net + ": " + terminals[t].what +
                                                " is crossed by no Metal1 or Metal2 track");
    }
  }

  std::vector<char> joined(terminals.size(), 0);
  std::vector<size_t> tree = on[0];
  joined[0] = 1;
  std::vector<char> legal(edges.size());
  std::vector<size_t> predecessor(boost::num_vertices(graph));
  std::vector<long long> distance(boost::num_vertices(graph));
  for (size_t round = 1; round < terminals.size(); ++round) {
    clearance.set_net(net);
    for (size_t e = 0; e < edges.size(); ++e) {
      const EdgeShape& edge = edges[e];
      if (!edge.via) {
        legal[e] = clearance.metal_free(grid.layer_of(edge.a), grid.segment(edge.a, edge.b));
      } else {
        const size_t r = grid.row_of(edge.a);
        const size_t c = grid.column_of(edge.a);
        legal[e] = clearance.pad_free(0, grid.pad(0, r, c)) && clearance.pad_free(1, grid.pad(1, r, c)) &&
                   clearance.cut_free(grid.cut_at(r, c));
      }
    }
    std::vector<char> goal(boost::num_vertices(graph), 0);
    std::vector<Rect> boxes;
    for (size_t t = 0; t < terminals.size(); ++t) {
      if (joined[t]) continue;
      Rect box;
      for (size_t i = 0; i < on[t].size(); ++i) {
        goal[on[t][i]] = 1;
        const Point p = grid.point_of(on[t][i]);
        const Rect at = make_rect(p.x, p.y, p.x, p.y);
        box = i == 0 ? at : bounding(box, at);
      }
      boxes.push_back(box);
    }

    boost::clear_vertex(source, graph);
    for (size_t v : tree) {
      boost::add_edge(source, v, EdgeProperty(0, boost::property<boost::edge_index_t, size_t>(edges.size())), graph);
    }
    Usable usable{&legal, &graph};
    View view(graph, usable);
    StopAtGoal visitor;
    visitor.goal = &goal;
    const auto index = boost::get(boost::vertex_index, graph);
    long reached = -1;
    try {
      boost::astar_search(view, source, Distance(&grid, &boxes, source),
                          boost::predecessor_map(boost::make_iterator_property_map(predecessor.begin(), index))
                              .distance_map(boost::make_iterator_property_map(distance.begin(), index))
                              .weight_map(boost::get(boost::edge_weight, graph))
                              .vertex_index_map(index)
                              .visitor(visitor));
    } catch (const Found& found) {
      reached = static_cast<long>(found.vertex);
    }
    if (reached < 0) {
      std::string apart;
      for (size_t t = 0; t < terminals.size(); ++t) {
        if (joined[t]) continue;
        apart += (apart.empty() ? "" : ", ") + terminals[t].what;
      }
      unjoined = "net " + net + ": no route joins " + apart + " to " + terminals[0].what;
      return false;
    }

    std::vector<size_t> path;
    for (size_t v = static_cast<size_t>(reached); v != source; v = predecessor[v]) path.push_back(v);
    std::reverse(path.begin(), path.end());
    for (const auto& wire : draw(path)) {
      if (wire.layer < route_layers) {
        clearance.add_wire(wire.layer, net, wire.rect);
      } else {
        clearance.add_cut(net, wire.rect);
      }
      out.emplace_back(net, wire);
    }
    tree.insert(tree.end(), path.begin(), path.end());
    for (size_t t = 0; t < terminals.size(); ++t) {
      if (joined[t] || std::find(on[t].begin(), on[t].end(), static_cast<size_t>(reached)) == on[t].end()) continue;
      joined[t] = 1;
      tree.insert(tree.end(), on[t].begin(), on[t].end());
    }
  }
  return true;
}

// Nets go in name order. A net that fails moves to the head of the order and every net is
// routed again; one that fails at the head, or after one round per net, cannot be routed.
void Router::run() {
  std::vector<std::string> order;
  for (const auto& route : cell.routes) {
    for (const auto& net : route.nets) {
      order.push_back(net);
      route_line[net] = route.line;
    }
  }
  if (order.empty()) return;
  std::sort(order.begin(), order.end());
  if (grid.xs.empty() || grid.ys.empty()) {
    throw Error(cell.at(route_line[order.front()]), "the cell holds no Metal1 or Metal2 track to route on");
  }
  build_graph();
  const Clearance start(kit, layout);

  std::vector<std::pair<std::string, Wire>> wires;
  for (size_t round = 0;; ++round) {
    Clearance clearance = start;
    wires.clear();
    std::string failed;
    for (const auto& net : order) {
      if (!route_net(net, clearance, wires)) {
        failed = net;
        break;
      }
    }
    if (failed.empty()) break;
    if (order.front() == failed || round + 1 >= order.size()) {
      throw Error(cell.at(route_line[failed]), unjoined + " (after " + std::to_string(round + 1) +
                                                   " round" + (round ? "s" : "") + " of rip-up and reroute)");
    }
    order.erase(std::find(order.begin(), order.end(), failed));
    order.insert(order.begin(), failed);
  }

  const std::string layers[3] = {"Metal1.drawing", "Metal2.drawing", "Via1.drawing"};
  std::map<std::string, bool> recorded;
  for (const auto& [net, wire] : wires) {
    Shape shape;
    shape.layer = layers[wire.layer];
    shape.key = kit.layers.get(shape.layer);
    shape.net = net;
    shape.rect = wire.rect;
    shape.kind = wire.layer < route_layers ? Kind::strap : Kind::cut;
    shape.origin = cell.at(route_line[net]);
    layout.shapes.push_back(shape);
    if (wire.layer < route_layers && !recorded[net + layers[wire.layer]]) {
      recorded[net + layers[wire.layer]] = true;
      layout.widths.push_back(WidthRecord{route_conductor(wire.layer), grid.wire[wire.layer].width, "routed wire",
                                          shape.origin});
    }
  }
}

}  // namespace

void route_nets(const Kit& kit, const Template& row, const Cell& cell, Layout& layout) {
  Router(kit, row, cell, layout).run();
}

}  // namespace lupgen
