#include "geom/gds_reader.hpp"
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace rudet::geom {

namespace {
double real8(const unsigned char* p) {
  int exp = (p[0] & 0x7f) - 64;
  uint64_t mant = 0;
  for (int i = 1; i < 8; ++i) mant = (mant << 8) | p[i];
  double v = mant / 72057594037927936.0 * std::pow(16.0, exp);
  return (p[0] & 0x80) ? -v : v;
}

Orient orient_of(bool reflect, int angle) {
  static const Orient plain[] = {Orient::R0, Orient::R90, Orient::R180, Orient::R270};
  static const Orient refl[] = {Orient::MX, Orient::MXR90, Orient::MY, Orient::MYR90};
  int k = ((angle % 360) + 360) % 360 / 90;
  return reflect ? refl[k] : plain[k];
}

struct PendingRef {
  std::string cell, child;
  Instance inst;
};
}  // namespace

const Cell& read_gds(Library& lib, const std::string& path, const std::string& top) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read GDS " + path);
  std::string data((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  const auto* d = reinterpret_cast<const unsigned char*>(data.data());
  std::map<std::pair<int, int>, std::pair<Layer, bool>> layer_of;  // (layer, datatype) -> (layer, is pin)
  for (int i = 0; i < tech::layer_count; ++i) {
    auto& li = tech::info(static_cast<Layer>(i));
    layer_of[{li.gds_layer, li.gds_datatype}] = {static_cast<Layer>(i), false};
    if (li.gds_pin_datatype >= 0) layer_of[{li.gds_layer, li.gds_pin_datatype}] = {static_cast<Layer>(i), true};
  }
  Cell* cur = nullptr;
  std::vector<PendingRef> refs;
  std::map<std::string, std::vector<std::pair<Layer, Rect>>> pin_shapes;
  std::map<std::string, std::vector<std::pair<std::string, Point>>> texts;
  int el = 0;  // 0 none, 1 boundary, 2 sref, 3 aref, 4 text
  int layer = 0, dtype = 0;
  bool reflect = false;
  int angle = 0;
  std::string sname, str;
  std::vector<Point> xy;
  int cols = 1, rows = 1;
  size_t pos = 0;
  auto i16 = [&](size_t at) { return static_cast<int16_t>((d[at] << 8) | d[at + 1]); };
  auto i32 = [&](size_t at) { return static_cast<int32_t>((uint32_t(d[at]) << 24) | (uint32_t(d[at + 1]) << 16) | (uint32_t(d[at + 2]) << 8) | d[at + 3]); };
  bool ended = false;
  while (pos + 4 <= data.size() && !ended) {
    size_t len = (d[pos] << 8) | d[pos + 1];
    int type = (d[pos + 2] << 8) | d[pos + 3];
    if (len < 4 || pos + len > data.size()) throw std::runtime_error(path + ": malformed GDS record at byte " + std::to_string(pos));
    size_t p = pos + 4, n = len - 4;
    std::string s(reinterpret_cast<const char*>(d + p), n);
    while (!s.empty() && s.back() == '\0') s.pop_back();
    switch (type) {
      case 0x0606: cur = &lib.add(s); break;
      case 0x0800: el = 1; break;
      case 0x0A00: el = 2; reflect = false; angle = 0; cols = rows = 1; break;
      case 0x0B00: el = 3; reflect = false; angle = 0; break;
      case 0x0C00: el = 4; break;
      case 0x0D02: layer = i16(p); break;
      case 0x0E02: case 0x1602: dtype = i16(p); break;
      case 0x1206: sname = s; break;
      case 0x1906: str = s; break;
      case 0x1A01: reflect = (d[p] & 0x80) != 0; break;
      case 0x1C05: angle = static_cast<int>(std::lround(real8(d + p))); break;
      case 0x1302: cols = i16(p); rows = i16(p + 2); break;
      case 0x1003:
        xy.clear();
        for (size_t k = 0; k + 8 <= n; k += 8) xy.push_back({i32(p + k), i32(p + k + 4)});
        break;
      case 0x1100: {
        if (!cur) throw std::runtime_error(path + ": element outside a structure");
        if (el == 1) {
          auto it = layer_of.find({layer, dtype});
          if (it == layer_of.end())
            throw std::runtime_error(path + ": unknown layer " + std::to_string(layer) + "/" + std::to_string(dtype));
          if (xy.size() > 1 && xy.front() == xy.back()) xy.pop_back();
          Shape sh{it->second.first, xy};
          if (it->second.first == Layer::prBoundary) cur->boundary = sh.bbox();
          else if (it->second.second) pin_shapes[cur->name].push_back({sh.layer, sh.bbox()});
          else cur->shapes.push_back(sh);
        } else if (el == 2 || el == 3) {
          PendingRef r{cur->name, sname, {}};
          r.inst.name = "i" + std::to_string(refs.size());
          r.inst.xform = {orient_of(reflect, angle), xy.at(0)};
          if (el == 3) {
            r.inst.cols = cols;
            r.inst.rows = rows;
            r.inst.col_pitch = (xy.at(1).x - xy[0].x) / cols;
            r.inst.row_pitch = (xy.at(2).y - xy[0].y) / rows;
          }
          refs.push_back(r);
        } else if (el == 4) {
          texts[cur->name].push_back({str, xy.at(0)});
        }
        el = 0;
        break;
      }
      case 0x0400: ended = true; break;
      default: break;
    }
    pos += len;
  }
  if (!ended) throw std::runtime_error(path + ": GDS ends without ENDLIB");
  for (auto& r : refs) {
    Cell* parent = const_cast<Cell*>(lib.find(r.cell));
    const Cell* child = lib.find(r.child);
    if (!child) throw std::runtime_error(path + ": reference to missing structure " + r.child);
    r.inst.cell = child;
    parent->instances.push_back(r.inst);
  }
  // A pin is a pin-purpose shape with a text inside it.
  for (auto& [cell, shapes] : pin_shapes) {
    Cell* c = const_cast<Cell*>(lib.find(cell));
    for (auto& [l, rect] : shapes)
      for (auto& [name, pt] : texts[cell])
        if (pt.x >= rect.x0 && pt.x <= rect.x1 && pt.y >= rect.y0 && pt.y <= rect.y1) c->add_pin(name, l, rect, "INOUT");
  }
  const Cell* t = lib.find(top);
  if (!t) throw std::runtime_error(path + ": no top cell " + top);
  return *t;
}

}  // namespace rudet::geom
