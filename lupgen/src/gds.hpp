#pragma once

#include <array>
#include <string>
#include <vector>

#include "expand.hpp"

namespace lupgen {

std::array<unsigned char, 8> encode_real8(double value);
double decode_real8(const unsigned char* bytes);

// Structures of a GDS file, kept as their raw records.
struct GdsStructures {
  std::string file;
  double user_unit = 0;   // um per database unit
  double meter_unit = 0;  // m per database unit
  std::vector<std::string> names;
  std::string records;  // every BGNSTR .. ENDSTR, verbatim
};

GdsStructures read_gds_structures(const std::string& path);

struct GdsRect {
  LayerKey key;
  Rect rect;
};

// The top structure's own boundaries: merged per layer and datatype, cut into rectangles.
std::vector<GdsRect> boundary_rects(const Layout& layout);

// A whole library: the device structures, then the cell's own structure.
std::string gds_library(const Layout& layout, const GdsStructures& devices,
                        const std::vector<GdsRect>& rects);

}  // namespace lupgen
