#include "geometry.hpp"

#include <algorithm>
#include <cmath>

namespace lupgen {

using namespace boost::polygon::operators;

Rect make_rect(Length x1, Length y1, Length x2, Length y2) {
  return Rect(static_cast<int>(std::min(x1, x2)), static_cast<int>(std::min(y1, y2)),
              static_cast<int>(std::max(x1, x2)), static_cast<int>(std::max(y1, y2)));
}

Length left(const Rect& r) { return gtl::xl(r); }
Length right(const Rect& r) { return gtl::xh(r); }
Length bottom(const Rect& r) { return gtl::yl(r); }
Length top(const Rect& r) { return gtl::yh(r); }
Length width_of(const Rect& r) { return right(r) - left(r); }
Length height_of(const Rect& r) { return top(r) - bottom(r); }
Area area_of(const Rect& r) { return width_of(r) * height_of(r); }

Rect bloated(const Rect& r, Length dx, Length dy) {
  return make_rect(left(r) - dx, bottom(r) - dy, right(r) + dx, top(r) + dy);
}

Rect bounding(const Rect& a, const Rect& b) {
  return make_rect(std::min(left(a), left(b)), std::min(bottom(a), bottom(b)),
                   std::max(right(a), right(b)), std::max(top(a), top(b)));
}

Point centre_of(const Rect& r) {
  return Point{(left(r) + right(r)) / 2, (bottom(r) + top(r)) / 2};
}

std::string describe(const Rect& r) {
  return "(" + format_um(left(r)) + "," + format_um(bottom(r)) + ")-(" + format_um(right(r)) +
         "," + format_um(top(r)) + ")";
}

Region region_of(const Rect& r) {
  Region region;
  if (width_of(r) > 0 && height_of(r) > 0) region.insert(r);
  return region;
}

Region region_of(const std::vector<Rect>& rects) {
  Region region;
  for (const auto& r : rects) {
    if (width_of(r) > 0 && height_of(r) > 0) region.insert(r);
  }
  return region;
}

Region polygon_region(const std::vector<Point>& points) {
  std::vector<gtl::point_data<int>> corners;
  for (const auto& p : points) corners.emplace_back(static_cast<int>(p.x), static_cast<int>(p.y));
  gtl::polygon_90_data<int> polygon;
  gtl::set_points(polygon, corners.begin(), corners.end());
  Region region;
  region.insert(polygon);
  return region;
}

Region united(const Region& a, const Region& b) {
  Region result;
  result = a | b;
  return result;
}

Region intersected(const Region& a, const Region& b) {
  Region result;
  result = a & b;
  return result;
}

Region subtracted(const Region& a, const Region& b) {
  Region result;
  result = a - b;
  return result;
}

Region grown(const Region& region, Length dx, Length dy) {
  Region result = region;
  if (dx > 0 || dy > 0) {
    gtl::bloat(result, static_cast<int>(dx), static_cast<int>(dx), static_cast<int>(dy),
               static_cast<int>(dy));
  }
  return result;
}

// Erosion done as the complement of the grown complement, which stays exact for Manhattan sets.
Region shrunk(const Region& region, Length dx, Length dy) {
  if (region.empty()) return region;
  Rect frame = bloated(extents_of(region), 2 * dx + 10, 2 * dy + 10);
  Region outside = subtracted(region_of(frame), region);
  return subtracted(region, grown(outside, dx, dy));
}

Region opened(const Region& region, Length half) {
  return grown(shrunk(region, half, half), half, half);
}

std::vector<Rect> rectangles_of(const Region& region) {
  std::vector<Rect> rects;
  region.get_rectangles(rects);
  return rects;
}

std::vector<Polygon> pieces_of(const Region& region) {
  std::vector<Polygon> pieces;
  region.get(pieces);
  return pieces;
}

Rect extents_of(const Region& region) {
  Rect r;
  gtl::extents(r, region);
  return r;
}

Rect extents_of(const Polygon& polygon) {
  Rect r;
  gtl::extents(r, polygon);
  return r;
}

Area area_of(const Polygon& polygon) { return static_cast<Area>(gtl::area(polygon)); }

Area area_of(const Region& region) {
  Area total = 0;
  for (const auto& r : rectangles_of(region)) total += area_of(r);
  return total;
}

bool contains(const Region& region, const Rect& rect) {
  return subtracted(region_of(rect), region).empty();
}

bool contains(const Polygon& polygon, const Point& point) {
  return gtl::contains(polygon, gtl::point_data<int>(static_cast<int>(point.x), static_cast<int>(point.y)),
                       true);
}

bool overlaps(const Region& region, const Rect& rect) {
  return !intersected(region, region_of(rect)).empty();
}

bool overlaps(const Rect& a, const Rect& b) {
  return left(a) < right(b) && left(b) < right(a) && bottom(a) < top(b) && bottom(b) < top(a);
}

bool touches(const Rect& a, const Rect& b) {
  return left(a) <= right(b) && left(b) <= right(a) && bottom(a) <= top(b) && bottom(b) <= top(a);
}

Length gap_x(const Rect& a, const Rect& b) {
  return std::max<Length>(0, std::max(left(a) - right(b), left(b) - right(a)));
}

Length gap_y(const Rect& a, const Rect& b) {
  return std::max<Length>(0, std::max(bottom(a) - top(b), bottom(b) - top(a)));
}

long long distance2(const Rect& a, const Rect& b) {
  Length dx = gap_x(a, b);
  Length dy = gap_y(a, b);
  return dx * dx + dy * dy;
}

Point Transform::apply(const Point& p) const {
  Point q = p;
  if (orient == "R90") {
    q = Point{-p.y, p.x};
  } else if (orient == "R180") {
    q = Point{-p.x, -p.y};
  } else if (orient == "R270") {
    q = Point{p.y, -p.x};
  } else if (orient == "MX") {
    q = Point{p.x, -p.y};
  } else if (orient == "MY") {
    q = Point{-p.x, p.y};
  }
  return Point{q.x + at.x, q.y + at.y};
}

Rect Transform::apply(const Rect& r) const {
  Point a = apply(Point{left(r), bottom(r)});
  Point b = apply(Point{right(r), top(r)});
  return make_rect(a.x, a.y, b.x, b.y);
}

std::vector<Point> Transform::apply(const std::vector<Point>& points) const {
  std::vector<Point> result;
  result.reserve(points.size());
  for (const auto& p : points) result.push_back(apply(p));
  return result;
}

}  // namespace lupgen
