#include "geom/gds_writer.hpp"
#include <cmath>
#include <cstdint>
#include "geom/output.hpp"

namespace rudet::geom {

namespace {
enum : uint16_t {
  HEADER = 0x0002, BGNLIB = 0x0102, LIBNAME = 0x0206, UNITS = 0x0305, ENDLIB = 0x0400,
  BGNSTR = 0x0502, STRNAME = 0x0606, ENDSTR = 0x0700, BOUNDARY = 0x0800, SREF = 0x0A00,
  AREF = 0x0B00, TEXT = 0x0C00, LAYER = 0x0D02, DATATYPE = 0x0E02, XY = 0x1003,
  ENDEL = 0x1100, SNAME = 0x1206, COLROW = 0x1302, TEXTTYPE = 0x1602, PRESENTATION = 0x1701,
  STRING = 0x1906, STRANS = 0x1A01, ANGLE = 0x1C05,
};

class Stream {
 public:
  std::string buf;
  void rec(uint16_t type, const std::string& payload = {}) {
    head(type, payload.size());
    buf += payload;
  }
  // Records of 16-bit or 32-bit integers, written in place (a shape has several, and a cell
  // thousands of shapes).
  void rec16(uint16_t type, std::initializer_list<int> v) {
    head(type, 2 * v.size());
    for (int x : v) put16(static_cast<uint16_t>(x));
  }
  void rec32(uint16_t type, std::initializer_list<int64_t> v) {
    head(type, 4 * v.size());
    for (int64_t x : v) put32(x);
  }
  // The XY record of a closed boundary: its points, then the first again.
  void rec_boundary_xy(const std::vector<Point>& pts) {
    head(XY, 8 * (pts.size() + 1));
    for (auto& p : pts) { put32(p.x); put32(p.y); }
    put32(pts[0].x);
    put32(pts[0].y);
  }
  static std::string str(const std::string& t) {
    std::string s = t;
    if (s.size() % 2) s += '\0';
    return s;
  }
  // GDS 8-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa.
  static std::string real8(double v) {
    std::string s(8, '\0');
    if (v == 0) return s;
    uint8_t sign = v < 0 ? 0x80 : 0;
    v = std::fabs(v);
    int exp = 64;
    while (v >= 1.0) { v /= 16.0; ++exp; }
    while (v < 1.0 / 16.0) { v *= 16.0; --exp; }
    uint64_t mant = static_cast<uint64_t>(std::llround(v * 72057594037927936.0));  // 2^56
    if (mant >> 56) { mant >>= 4; ++exp; }
    s[0] = char(sign | (exp & 0x7f));
    for (int i = 1; i < 8; ++i) s[i] = char((mant >> (8 * (7 - i))) & 0xff);
    return s;
  }
 private:
  void head(uint16_t type, size_t payload_bytes) {
    put16(static_cast<uint16_t>(4 + payload_bytes));
    put16(type);
  }
  void put16(uint16_t x) { buf += char(x >> 8); buf += char(x & 0xff); }
  void put32(int64_t x64) {
    const uint32_t x = static_cast<uint32_t>(static_cast<int32_t>(x64));
    const char bytes[4] = {char(x >> 24), char((x >> 16) & 0xff), char((x >> 8) & 0xff), char(x & 0xff)};
    buf.append(bytes, 4);
  }
};

void write_strans(Stream& g, const Transform& t) {
  if (t.orient == Orient::R0) return;
  g.rec16(STRANS, {t.gds_reflect() ? 0x8000 : 0});
  if (int a = t.gds_angle()) g.rec(ANGLE, Stream::real8(a));
}

void write_cell(Stream& g, const Cell& c) {
  g.rec16(BGNSTR, {1970, 1, 1, 0, 0, 0, 1970, 1, 1, 0, 0, 0});
  g.rec(STRNAME, Stream::str(c.name));
  auto boundary = [&](int layer, int dt, const std::vector<Point>& pts) {
    g.rec(BOUNDARY);
    g.rec16(LAYER, {layer});
    g.rec16(DATATYPE, {dt});
    g.rec_boundary_xy(pts);
    g.rec(ENDEL);
  };
  auto rect_pts = [](const Rect& r) { return std::vector<Point>{{r.x0, r.y0}, {r.x1, r.y0}, {r.x1, r.y1}, {r.x0, r.y1}}; };
  for (auto& s : c.shapes) {
    auto& li = tech::info(s.layer);
    boundary(li.gds_layer, li.gds_datatype, s.points);
  }
  if (!c.boundary.empty()) {
    auto& li = tech::info(Layer::prBoundary);
    boundary(li.gds_layer, li.gds_datatype, rect_pts(c.boundary));
  }
  // Pins: the shape on the layer's pin purpose (.../16) and the text on its label purpose,
  // as Magic needs both to make a port (see recipes).
  for (auto& p : c.pins) {
    auto& li = tech::info(p.layer);
    boundary(li.gds_layer, li.gds_pin_datatype, rect_pts(p.rect));
    g.rec(TEXT);
    g.rec16(LAYER, {li.gds_text_layer});
    g.rec16(TEXTTYPE, {li.gds_text_datatype});
    g.rec16(PRESENTATION, {0x0005});  // centre/middle
    g.rec32(XY, {(p.rect.x0 + p.rect.x1) / 2, (p.rect.y0 + p.rect.y1) / 2});
    g.rec(STRING, Stream::str(p.net));
    g.rec(ENDEL);
  }
  for (auto& i : c.instances) {
    bool arr = i.cols > 1 || i.rows > 1;
    g.rec(arr ? AREF : SREF);
    g.rec(SNAME, Stream::str(i.cell->name));
    write_strans(g, i.xform);
    if (arr) {
      g.rec16(COLROW, {i.cols, i.rows});
      Point o = i.xform.offset;
      g.rec32(XY, {o.x, o.y, o.x + i.cols * i.col_pitch, o.y, o.x, o.y + i.rows * i.row_pitch});
    } else {
      g.rec32(XY, {i.xform.offset.x, i.xform.offset.y});
    }
    g.rec(ENDEL);
  }
  g.rec(ENDSTR);
}
}  // namespace

std::string gds_bytes(const Cell& top, const std::string& libname) {
  Stream g;
  g.rec16(HEADER, {600});
  g.rec16(BGNLIB, {1970, 1, 1, 0, 0, 0, 1970, 1, 1, 0, 0, 0});
  g.rec(LIBNAME, Stream::str(libname));
  g.rec(UNITS, Stream::real8(1e-3) + Stream::real8(1e-9));  // 1 nm database unit
  for (const Cell* c : top.hierarchy()) write_cell(g, *c);
  g.rec(ENDLIB);
  return g.buf;
}

void write_gds(const Cell& top, const std::string& path) { write_atomic(path, gds_bytes(top)); }

}  // namespace rudet::geom
