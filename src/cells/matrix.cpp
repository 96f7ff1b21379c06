#include "cells/matrix.hpp"
#include <algorithm>
#include <map>
#include <stdexcept>
#include "devices/contact.hpp"
#include "route/grid_router.hpp"

namespace rudet::cells {

Coord grid_pitch_y() { return slice::pitch / (kGridRows - 1); }

namespace {
constexpr Coord kGateLength = um(0.15);

struct ColumnUse {
  std::string sd_net;        // source/drain net, or "" if none
  std::vector<Coord> sd_w;   // widths of the devices meeting here
  std::string gate_net;      // gate net, or ""
  Coord gate_w = 0;
};

std::string other(const Mos& m, const std::string& n) { return m.d == n ? m.s : m.d; }
bool has(const Mos& m, const std::string& n) { return m.d == n || m.s == n; }
}  // namespace

void build_matrix(Cell& c, const tech::Rules& r, const MatrixSpec& spec) {
  const Coord H = slice::pitch;
  const Coord px = route::min_pitch_x(r), py = grid_pitch_y();
  const Coord x0 = px;  // column 0 one pitch in from the left edge
  std::map<std::string, const Mos*> dev;
  for (auto& m : spec.devices) dev[m.name] = &m;
  std::map<std::string, int> used;

  // Lay out the chains on the columns of each row.
  std::map<int, ColumnUse> rows[2];
  int max_col = 0;
  for (auto& ch : spec.chains) {
    auto& row = rows[ch.pmos ? 1 : 0];
    std::string left;
    for (size_t k = 0; k < ch.devices.size(); ++k) {
      auto it = dev.find(ch.devices[k]);
      if (it == dev.end()) throw std::runtime_error(c.name + ": chain names unknown device " + ch.devices[k]);
      const Mos& m = *it->second;
      if (m.pmos != ch.pmos) throw std::runtime_error(c.name + ": device " + m.name + " is in the wrong row");
      if (++used[m.name] > 1) throw std::runtime_error(c.name + ": device " + m.name + " placed twice");
      std::string right;
      if (k + 1 < ch.devices.size()) {
        const Mos& n = *dev.at(ch.devices[k + 1]);
        if (k == 0) {
          right = has(n, m.d) ? m.d : m.s;
          left = other(m, right);
        } else {
          right = other(m, left);
        }
        if (!has(n, right)) throw std::runtime_error(c.name + ": " + m.name + " and " + n.name + " share no diffusion net");
      } else {
        if (k == 0) left = m.s;
        right = other(m, left);
      }
      if (!has(m, left) || !has(m, right)) throw std::runtime_error(c.name + ": chain order breaks at " + m.name);
      int cs = ch.col + 2 * static_cast<int>(k);
      for (int col : {cs, cs + 2}) {
        auto& u = row[col];
        std::string net = col == cs ? left : right;
        if (!u.sd_net.empty() && u.sd_net != net) throw std::runtime_error(c.name + ": column " + std::to_string(col) + " holds two nets");
        if (!u.gate_net.empty()) throw std::runtime_error(c.name + ": column " + std::to_string(col) + " is a gate and a contact");
        u.sd_net = net;
        u.sd_w.push_back(m.w);
      }
      auto& gu = row[cs + 1];
      if (!gu.sd_net.empty() || !gu.gate_net.empty()) throw std::runtime_error(c.name + ": column " + std::to_string(cs + 1) + " used twice");
      gu.gate_net = m.g;
      gu.gate_w = m.w;
      max_col = std::max(max_col, cs + 2);
      left = right;
    }
  }
  for (auto& m : spec.devices)
    if (!used.count(m.name)) throw std::runtime_error(c.name + ": device " + m.name + " is not placed");
  // Chains of one row meet in a shared column or leave an empty column between them
  // (difftap.3 between their diffusions).
  for (int p = 0; p < 2; ++p)
    for (auto& [col, u] : rows[p])
      if (!u.sd_net.empty()) {
        auto nb = rows[p].find(col + 1);
        if (nb != rows[p].end() && !nb->second.sd_net.empty())
          throw std::runtime_error(c.name + ": chains at columns " + std::to_string(col) + " and " + std::to_string(col + 1) +
                                   " too close (" + r.diff_spacing.id + ")");
      }
  int cols = max_col + 1;
  Coord width = round_to_width_grid(x0 + (cols - 1) * px + px);
  auto X = [&](int col) { return x0 + col * px; };

  const Coord ntop = slice::ndiff_y0(r) + slice::n_row_w;   // channel side of the n row
  const Coord pbot = slice::pdiff_y1(r) - slice::p_row_w;   // channel side of the p row
  const Coord ext = r.licon_size.relaxed / 2 + r.diff_enclosure_licon_end.relaxed;
  route::GridRouter router(r, {x0, 0, px, py, cols, kGridRows});

  // Diffusion, one rectangle per device.
  for (auto& ch : spec.chains)
    for (size_t k = 0; k < ch.devices.size(); ++k) {
      const Mos& m = *dev.at(ch.devices[k]);
      int cs = ch.col + 2 * static_cast<int>(k);
      Coord y0 = ch.pmos ? pbot : ntop - m.w, y1 = ch.pmos ? pbot + m.w : ntop;
      if (m.w < um(0.42) || m.w > (ch.pmos ? slice::p_row_w : slice::n_row_w))
        throw std::runtime_error(c.name + ": " + m.name + " width outside 0.42 um .. row height");
      c.add_rect(Layer::diff, {X(cs) - ext, y0, X(cs + 2) + ext, y1});
    }
  // Source/drain contacts and their li1 straps; power straps run to their rail.
  for (int p = 0; p < 2; ++p)
    for (auto& [col, u] : rows[p]) {
      if (u.sd_net.empty()) continue;
      // Both devices cover the whole column, so the column is as tall as the wider one.
      Coord w = *std::max_element(u.sd_w.begin(), u.sd_w.end());
      Coord y0 = p ? pbot : ntop - w, y1 = p ? pbot + w : ntop;
      Rect room{X(col) - r.licon_size.relaxed / 2, y0 + r.diff_enclosure_licon.relaxed, X(col) + r.licon_size.relaxed / 2,
                y1 - r.diff_enclosure_licon.relaxed};
      Rect cuts = devices::bbox(devices::draw_cuts(c, Layer::licon, room, r.licon_size, r.licon_spacing));
      Rect strap = cuts.grown(r.li1_enclosure_mcon.relaxed, r.li1_enclosure_licon_end.relaxed);
      if (u.sd_net == "VGND") {
        if (p) throw std::runtime_error(c.name + ": VGND on a pmos");
        strap.y0 = 0;
      } else if (u.sd_net == "VPWR") {
        if (!p) throw std::runtime_error(c.name + ": VPWR on an nmos");
        strap.y1 = H;
      }
      c.add_rect(Layer::li1, strap);
      router.add_fixed({Layer::li1, strap, u.sd_net});
    }
  // Gates and their contacts.
  const Coord chan_mid = (3 * py + 4 * py) / 2;
  for (int col = 0; col < cols; ++col) {
    const ColumnUse* g[2] = {nullptr, nullptr};
    for (int p = 0; p < 2; ++p) {
      auto it = rows[p].find(col);
      if (it != rows[p].end() && !it->second.gate_net.empty()) g[p] = &it->second;
    }
    if (!g[0] && !g[1]) continue;
    bool joint = g[0] && g[1] && g[0]->gate_net == g[1]->gate_net;
    // A poly line through the channel must not have a contact pad in a neighbouring column.
    auto gate_at = [&](int cc) {
      for (int p = 0; p < 2; ++p) {
        auto it = rows[p].find(cc);
        if (it != rows[p].end() && !it->second.gate_net.empty()) return true;
      }
      return false;
    };
    if (joint && (gate_at(col - 1) || gate_at(col + 1)))
      throw std::runtime_error(c.name + ": shared gate at column " + std::to_string(col) + " next to another gate (" +
                               r.poly_spacing.id + ")");
    Coord x = X(col);
    auto contact = [&](Coord cy, int ncuts, const std::string& net, Coord li_y0, Coord li_y1) {
      Coord h = ncuts * r.licon_size.relaxed + (ncuts - 1) * r.licon_spacing.relaxed;
      Rect room = Rect::centered(x, cy, r.licon_size.relaxed, h);
      Rect cuts = devices::bbox(devices::draw_cuts(c, Layer::licon, room, r.licon_size, r.licon_spacing));
      Rect pad = cuts.grown(r.poly_enclosure_licon.relaxed, r.poly_enclosure_licon_end.relaxed);
      c.add_rect(Layer::poly, pad);
      c.add_rect(Layer::npc, cuts.grown(r.npc_enclosure_polylicon.relaxed));
      Rect li = cuts.grown(r.li1_enclosure_mcon.relaxed, r.li1_enclosure_licon_end.relaxed);
      li.y0 = std::min(li.y0, li_y0);
      li.y1 = std::max(li.y1, li_y1);
      c.add_rect(Layer::li1, li);
      router.add_fixed({Layer::li1, li, net});
      return pad;
    };
    Coord half = kGateLength / 2;
    if (joint) {
      Coord y0 = ntop - g[0]->gate_w - r.poly_endcap.relaxed, y1 = pbot + g[1]->gate_w + r.poly_endcap.relaxed;
      c.add_rect(Layer::poly, {x - half, y0, x + half, y1});
      contact(chan_mid, 2, g[0]->gate_net, chan_mid, chan_mid);
      continue;
    }
    if (g[0]) {  // n gate: contact just above the n row, landing on grid row 3
      Coord cy = ntop + r.polylicon_spacing_diff.relaxed + r.licon_size.relaxed / 2;
      Rect pad = contact(cy, 1, g[0]->gate_net, cy, cy);
      c.add_rect(Layer::poly, {x - half, ntop - g[0]->gate_w - r.poly_endcap.relaxed, x + half, pad.y0 + half});
    }
    if (g[1]) {  // p gate: contact just below the p row; its li1 reaches down to grid row 4
      Coord clear = std::max(r.polylicon_spacing_diff.relaxed,
                             r.implant_enclosure_diff.relaxed + r.polylicon_spacing_psdm.relaxed);
      Coord cy = pbot - clear - r.licon_size.relaxed / 2;
      Rect pad = contact(cy, 1, g[1]->gate_net, cy, cy);
      c.add_rect(Layer::poly, {x - half, pad.y1 - half, x + half, pbot + g[1]->gate_w + r.poly_endcap.relaxed});
    }
  }
  // Pins: met2 stubs from the edge to the first or last column.
  Coord w2 = r.via_size.relaxed + 2 * r.met2_enclosure_via.relaxed;
  for (auto& pin : spec.pins) {
    Coord y = pin.row * py;
    Rect stub = pin.left ? Rect{0, y - w2 / 2, X(0) + w2 / 2, y + w2 / 2}
                         : Rect{X(cols - 1) - w2 / 2, y - w2 / 2, width, y + w2 / 2};
    c.add_rect(Layer::met2, stub);
    c.add_pin(pin.net, Layer::met2, stub, pin.direction);
    router.add_fixed({Layer::met2, stub, pin.net});
  }
  // Rails as the router sees them.
  Coord th = devices::tap_half_height(r);
  router.add_fixed({Layer::li1, {0, -th, width, th}, "VGND"});
  router.add_fixed({Layer::li1, {0, H - th, width, H + th}, "VPWR"});
  router.add_fixed({Layer::met1, {0, -slice::met1_rail_half, width, slice::met1_rail_half}, "VGND"});
  router.add_fixed({Layer::met1, {0, H - slice::met1_rail_half, width, H + slice::met1_rail_half}, "VPWR"});
  router.route({"VGND", "VPWR"});
  router.draw(c);
  draw_slice_frame(c, r, width);
}

}  // namespace rudet::cells
