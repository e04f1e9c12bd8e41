#pragma once

#include <boost/polygon/polygon.hpp>
#include <string>
#include <vector>

#include "sym.hpp"
#include "units.hpp"

namespace lupgen {

namespace gtl = boost::polygon;

using Rect = gtl::rectangle_data<int>;
using Region = gtl::polygon_90_set_data<int>;
using Polygon = gtl::polygon_90_with_holes_data<int>;

Rect make_rect(Length x1, Length y1, Length x2, Length y2);  // corners in any order
Length left(const Rect& r);
Length right(const Rect& r);
Length bottom(const Rect& r);
Length top(const Rect& r);
Length width_of(const Rect& r);
Length height_of(const Rect& r);
Area area_of(const Rect& r);
Rect bloated(const Rect& r, Length dx, Length dy);
Rect bounding(const Rect& a, const Rect& b);
Point centre_of(const Rect& r);
std::string describe(const Rect& r);  // "(x1,y1)-(x2,y2)" in um

Region region_of(const Rect& r);
Region region_of(const std::vector<Rect>& rects);
Region polygon_region(const std::vector<Point>& points);
Region united(const Region& a, const Region& b);
Region intersected(const Region& a, const Region& b);
Region subtracted(const Region& a, const Region& b);
Region grown(const Region& region, Length dx, Length dy);
Region shrunk(const Region& region, Length dx, Length dy);
Region opened(const Region& region, Length half);  // keeps only what is wider than 2 * half

std::vector<Rect> rectangles_of(const Region& region);
std::vector<Polygon> pieces_of(const Region& region);
Rect extents_of(const Region& region);
Rect extents_of(const Polygon& polygon);
Area area_of(const Polygon& polygon);
Area area_of(const Region& region);
bool contains(const Region& region, const Rect& rect);
bool contains(const Polygon& polygon, const Point& point);
bool overlaps(const Region& region, const Rect& rect);  // positive common area
bool overlaps(const Rect& a, const Rect& b);
bool touches(const Rect& a, const Rect& b);  // overlap or common edge or corner

// Squared Euclidean distance between two rectangles; 0 when they touch or overlap.
long long distance2(const Rect& a, const Rect& b);
Length gap_x(const Rect& a, const Rect& b);
Length gap_y(const Rect& a, const Rect& b);

// DEVICE PLACEMENT
struct Transform {
  std::string orient = "R0";
  Point at;

  Point apply(const Point& p) const;
  Rect apply(const Rect& r) const;
  std::vector<Point> apply(const std::vector<Point>& points) const;
};

}  // namespace lupgen
