#include "geom/region.hpp"
#include <algorithm>
#include <boost/polygon/polygon.hpp>

namespace bp = boost::polygon;
using namespace boost::polygon::operators;

namespace rudet::geom {

using Set = bp::polygon_90_set_data<long long>;
struct Region::Impl { Set set; };

Region::Region() : p_(new Impl) {}
Region::~Region() { delete p_; }
Region::Region(const Region& o) : p_(new Impl(*o.p_)) {}
Region& Region::operator=(const Region& o) { *p_ = *o.p_; return *this; }
Region::Region(Region&& o) noexcept : p_(o.p_) { o.p_ = new Impl; }
Region& Region::operator=(Region&& o) noexcept { std::swap(p_, o.p_); return *this; }

void Region::add(const Rect& r) {
  if (r.empty()) return;
  p_->set.insert(bp::rectangle_data<long long>(r.x0, r.y0, r.x1, r.y1));
}

void Region::add(const Shape& s) {
  if (s.is_rect()) { add(s.bbox()); return; }
  std::vector<bp::point_data<long long>> pts;
  for (auto& p : s.points) pts.emplace_back(p.x, p.y);
  bp::polygon_90_data<long long> poly;
  poly.set(pts.begin(), pts.end());
  p_->set.insert(poly);
}

Region Region::of(const std::vector<Shape>& shapes, Layer layer) {
  Region r;
  for (auto& s : shapes)
    if (s.layer == layer) r.add(s);
  return r;
}

Region Region::operator|(const Region& o) const { Region r; r.p_->set = p_->set; r.p_->set |= o.p_->set; return r; }
Region Region::operator&(const Region& o) const { Region r; r.p_->set = p_->set; r.p_->set &= o.p_->set; return r; }
Region Region::operator-(const Region& o) const { Region r; r.p_->set = p_->set; r.p_->set -= o.p_->set; return r; }
Region Region::operator^(const Region& o) const { Region r; r.p_->set = p_->set; r.p_->set ^= o.p_->set; return r; }

Region Region::grown(Coord d) const {
  Region r; r.p_->set = p_->set; r.p_->set.bloat(d, d, d, d); r.p_->set.clean(); return r;
}
Region Region::shrunk(Coord d) const {
  Region r; r.p_->set = p_->set; r.p_->set.shrink(d, d, d, d); r.p_->set.clean(); return r;
}

Region Region::shrunk(Coord dx, Coord dy) const {
  Region r; r.p_->set = p_->set; r.p_->set.shrink(dx, dx, dy, dy); r.p_->set.clean(); return r;
}

bool Region::empty() const { Set s = p_->set; s.clean(); return s.empty(); }

long double Region::area() const { return static_cast<long double>(bp::area(p_->set)); }

std::vector<Rect> Region::rects() const {
  std::vector<bp::rectangle_data<long long>> rs;
  p_->set.get_rectangles(rs);
  std::vector<Rect> out;
  for (auto& r : rs)
    out.push_back({bp::xl(r), bp::yl(r), bp::xh(r), bp::yh(r)});
  std::sort(out.begin(), out.end(), [](const Rect& a, const Rect& b) {
    return std::tie(a.y0, a.x0, a.y1, a.x1) < std::tie(b.y0, b.x0, b.y1, b.x1);
  });
  return out;
}

std::vector<Region> Region::components() const {
  std::vector<bp::polygon_90_with_holes_data<long long>> polys;
  p_->set.get(polys);
  std::vector<Region> out;
  for (auto& poly : polys) {
    Region r;
    r.p_->set.insert(poly);
    out.push_back(std::move(r));
  }
  return out;
}

Region Region::holes() const {
  std::vector<bp::polygon_90_with_holes_data<long long>> polys;
  p_->set.get(polys);
  Region filled;
  for (auto& poly : polys) {
    bp::polygon_90_data<long long> outer;
    outer.set(poly.begin(), poly.end());
    filled.p_->set.insert(outer);
  }
  return filled - *this;
}

Rect Region::bbox() const {
  bp::rectangle_data<long long> r;
  if (!bp::extents(r, p_->set)) return {};
  return {bp::xl(r), bp::yl(r), bp::xh(r), bp::yh(r)};
}

}  // namespace rudet::geom
