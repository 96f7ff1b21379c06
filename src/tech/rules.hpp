// The two-column rule table.  Values live only in tech/sky130_rules.csv; this header names them.
// Generators draw with `.relaxed`; `.minimum` is the kit rule, used by the audit to tell
// "meets only the minimum" from "meets the relaxed value".
#pragma once
#include <map>
#include <string>
#include "geom/geom.hpp"

namespace rudet::tech {

enum class RuleKind { width, spacing, enclosure, extension, area, cut };

struct Rule {
  std::string id;        // kit rule id, e.g. "met1.2"
  RuleKind kind = RuleKind::width;
  geom::Coord minimum = 0;  // nm (area rules: nm^2)
  geom::Coord relaxed = 0;
  std::string reason;
};

// X-macro: C++ name, kit id.  Adding a rule here makes the table require it.
#define RUDET_RULES(X)                                                                       \
  X(diff_width, "difftap.1") X(diff_spacing, "difftap.3")                                   \
  X(nwell_enclosure_pdiff, "difftap.8") X(nwell_spacing_ndiff, "difftap.9")                 \
  X(nwell_enclosure_ntap, "difftap.10") X(poly_width, "poly.1a") X(poly_spacing, "poly.2")  \
  X(poly_spacing_diff, "poly.4") X(diff_extension_gate, "poly.7") X(poly_endcap, "poly.8")  \
  X(licon_size, "licon.1") X(licon_spacing, "licon.2") X(diff_enclosure_licon, "licon.5a")  \
  X(diff_enclosure_licon_end, "licon.5c") X(tap_enclosure_licon_end, "licon.7")             \
  X(poly_enclosure_licon, "licon.8") X(poly_enclosure_licon_end, "licon.8a")                \
  X(polylicon_spacing_psdm, "licon.9") X(licon_spacing_gate, "licon.11") X(polylicon_spacing_diff, "licon.14")                   \
  X(npc_enclosure_polylicon, "licon.15") X(li1_width, "li.1") X(li1_spacing, "li.3")        \
  X(li1_enclosure_licon_end, "li.5") X(li1_area, "li.6") X(mcon_size, "ct.1")               \
  X(mcon_spacing, "ct.2") X(li1_enclosure_mcon, "ct.4") X(met1_width, "m1.1")               \
  X(met1_spacing, "m1.2") X(met1_enclosure_mcon, "m1.4") X(met1_enclosure_mcon_end, "m1.5") \
  X(met1_area, "m1.6") X(via_size, "via.1a") X(via_spacing, "via.2")                        \
  X(met1_enclosure_via, "via.4a") X(met1_enclosure_via_end, "via.5a") X(met2_width, "m2.1") \
  X(met2_spacing, "m2.2") X(met2_enclosure_via, "m2.4") X(met2_enclosure_via_end, "m2.5")   \
  X(met2_area, "m2.6") X(implant_width, "nsd.1") X(implant_spacing, "nsd.2")                \
  X(implant_enclosure_diff, "nsd.5a") X(nwell_width, "nwell.1") X(nwell_spacing, "nwell.2a")

struct Rules {
#define RUDET_DECLARE(name, id) Rule name;
  RUDET_RULES(RUDET_DECLARE)
#undef RUDET_DECLARE
  std::string source;  // file the table came from
  std::map<std::string, const Rule*> by_id() const;
};

// Loads and validates the table; throws std::runtime_error with a one-line message
// naming the file, line and rule on any defect (missing rule, bad number, off-grid value,
// relaxed not above minimum, cut size not fixed, duplicate or unknown id).
Rules load_rules(const std::string& path);

std::string default_rules_path();

}  // namespace rudet::tech
