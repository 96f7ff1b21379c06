#include "tech/rules.hpp"
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace rudet::tech {

std::string default_rules_path() { return std::string(RUDET_SOURCE_DIR) + "/tech/sky130_rules.csv"; }

std::map<std::string, const Rule*> Rules::by_id() const {
  std::map<std::string, const Rule*> m;
#define RUDET_MAP(name, id) m[id] = &name;
  RUDET_RULES(RUDET_MAP)
#undef RUDET_MAP
  return m;
}

static std::vector<std::string> split_csv(const std::string& line) {
  std::vector<std::string> out;
  std::string cur;
  std::istringstream ss(line);
  while (std::getline(ss, cur, ',')) out.push_back(cur);
  if (!line.empty() && line.back() == ',') out.push_back("");
  return out;
}

static RuleKind parse_kind(const std::string& s, const std::string& where) {
  if (s == "width") return RuleKind::width;
  if (s == "spacing") return RuleKind::spacing;
  if (s == "enclosure") return RuleKind::enclosure;
  if (s == "extension") return RuleKind::extension;
  if (s == "area") return RuleKind::area;
  if (s == "cut") return RuleKind::cut;
  throw std::runtime_error(where + ": unknown rule kind '" + s + "'");
}

// um -> nm (lengths) or um^2 -> nm^2 (areas); lengths must sit on the 5 nm grid.
static geom::Coord parse_value(const std::string& s, RuleKind kind, const std::string& where) {
  char* end = nullptr;
  double v = std::strtod(s.c_str(), &end);
  if (s.empty() || *end != '\0' || !std::isfinite(v) || v < 0)
    throw std::runtime_error(where + ": bad value '" + s + "'");
  if (kind == RuleKind::area) return static_cast<geom::Coord>(std::llround(v * 1e6));
  long long nm = std::llround(v * 1000.0);
  if (std::fabs(v * 1000.0 - nm) > 1e-6 || nm % geom::kGrid != 0)
    throw std::runtime_error(where + ": value " + s + " um is off the 0.005 um grid");
  return nm;
}

Rules load_rules(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("rule table '" + path + "' cannot be read");
  Rules rules;
  rules.source = path;
  std::map<std::string, Rule*> slots;
#define RUDET_SLOT(name, id) slots[id] = &rules.name;
  RUDET_RULES(RUDET_SLOT)
#undef RUDET_SLOT
  std::map<std::string, bool> seen;
  std::string line;
  int lineno = 0;
  bool header = false;
  while (std::getline(in, line)) {
    ++lineno;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.empty() || line[0] == '#') continue;
    std::string where = path + ":" + std::to_string(lineno);
    auto f = split_csv(line);
    if (!header) {
      if (f.size() < 6 || f[0] != "id" || f[3] != "minimum_um" || f[4] != "relaxed_um")
        throw std::runtime_error(where + ": header must be id,name,kind,minimum_um,relaxed_um,reason");
      header = true;
      continue;
    }
    if (f.size() < 6) throw std::runtime_error(where + ": expected 6 fields, got " + std::to_string(f.size()));
    auto it = slots.find(f[0]);
    if (it == slots.end()) throw std::runtime_error(where + ": unknown rule id '" + f[0] + "'");
    if (seen[f[0]]) throw std::runtime_error(where + ": rule " + f[0] + " given twice");
    seen[f[0]] = true;
    Rule& r = *it->second;
    r.id = f[0];
    r.kind = parse_kind(f[2], where);
    r.minimum = parse_value(f[3], r.kind, where);
    r.relaxed = parse_value(f[4], r.kind, where);
    r.reason = f[5];
    if (r.reason.empty()) throw std::runtime_error(where + ": rule " + r.id + " has no reason for its relaxed value");
    if (r.kind == RuleKind::cut) {
      if (r.relaxed != r.minimum)
        throw std::runtime_error(where + ": rule " + r.id + " is a fixed cut size; relaxed must equal minimum");
    } else if (r.relaxed <= r.minimum) {
      throw std::runtime_error(where + ": rule " + r.id + " relaxed value must be larger than its minimum");
    }
  }
  if (!header) throw std::runtime_error(path + ": empty rule table");
  for (auto& [id, slot] : slots)
    if (!seen[id]) throw std::runtime_error(path + ": rule " + id + " is missing");
  return rules;
}

}  // namespace rudet::tech
