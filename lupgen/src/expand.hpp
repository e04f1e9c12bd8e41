#pragma once

#include <string>
#include <vector>

#include "devices.hpp"
#include "geometry.hpp"
#include "kit.hpp"
#include "sym.hpp"

namespace lupgen {

enum class Kind { boundary, template_strap, strap, pad, cut, ring, pin, pin_mark };

struct Shape {
  std::string layer;  // .lyp name such as Metal1.drawing
  LayerKey key;
  std::string net;
  Rect rect;
  Kind kind = Kind::strap;
  Origin origin;
  bool from_template = false;
};

struct DevicePart {
  std::string device;
  std::string terminal;  // "" for the device's shapes
  std::string net;       // the terminal's net
  std::string layer;     // .lyp name, "" when the table lacks the layer
  LayerKey key;
  Region region;
  Origin origin;
};

struct Label {
  LayerKey key;
  std::string text;
  Point at;
};

struct Placement {
  std::string device;
  std::string gds_cell;
  Transform transform;
  Origin origin;
};

struct PinPort {
  std::string net;
  std::string metal;
  Rect rect;
  bool abutment = false;  // template strap
  std::string use;        // power, ground or signal
  std::string direction;  // input, output or inout
  Origin origin;
};

struct Band {
  std::string layer;  // metal or other layer name without purpose
  Rect rect;
  std::string name;
  Origin origin;
};

struct CutArray {
  int cut = 0;
  int cols = 1;
  int rows = 1;
  Length dx = 0;
  Length dy = 0;
  Origin origin;
};

struct RingSide {
  Origin origin;
  Length pitch = 0;
  std::vector<Point> centres;  // in order along the side
};

struct WidthRecord {
  int conductor = 0;
  Length width = 0;
  std::string what;
  Origin origin;
};

struct Layout {
  std::string cell;
  Length width = 0;
  Length height = 0;
  std::vector<Shape> shapes;
  std::vector<DevicePart> parts;
  std::vector<Label> labels;
  std::vector<Placement> placements;
  std::vector<PinPort> ports;
  std::vector<Band> reserves;
  std::vector<Band> keepouts;
  std::vector<CutArray> arrays;
  std::vector<RingSide> ring_sides;
  std::vector<WidthRecord> widths;
};

// Turns the template and cell statements into shapes; throws on statements that cannot be drawn.
Layout expand(const Kit& kit, const Template& row, const Cell& cell, const DeviceSet& devices);

// Half the layer's plain space rule, rounded up to the grid.
Length edge_margin(const Kit& kit, const std::string& layer_name, size_t level = 0);

}  // namespace lupgen
