// Boolean regions on one layer (Boost.Polygon 90-degree sets): merge, and, or, xor, sizing.
#pragma once
#include <vector>
#include "geom/geom.hpp"

namespace rudet::geom {

class Region {
 public:
  Region();
  ~Region();
  Region(const Region&);
  Region& operator=(const Region&);
  Region(Region&&) noexcept;
  Region& operator=(Region&&) noexcept;

  static Region of(const std::vector<Shape>& shapes, Layer layer);
  void add(const Rect& r);
  void add(const Shape& s);

  Region operator|(const Region& o) const;
  Region operator&(const Region& o) const;
  Region operator-(const Region& o) const;
  Region operator^(const Region& o) const;
  Region grown(Coord d) const;   // Minkowski with a square: corners stay square
  Region shrunk(Coord d) const;
  Region shrunk(Coord dx, Coord dy) const;
  bool contains(const Region& inner) const { return (inner - *this).empty(); }
  bool empty() const;
  long double area() const;      // nm^2
  std::vector<Rect> rects() const;           // disjoint, maximal in x (deterministic order)
  std::vector<Region> components() const;    // connected pieces
  Region holes() const;                      // the areas enclosed by the region but not in it
  Rect bbox() const;

 private:
  struct Impl;
  Impl* p_;
};

}  // namespace rudet::geom
