// GDSII reader for the subset the project writes (BOUNDARY, TEXT, SREF, AREF with STRANS/ANGLE):
// lets the audit run on a GDS file, e.g. a damaged copy, exactly as on a generated cell.
#pragma once
#include <string>
#include "geom/geom.hpp"

namespace rudet::geom {
// Reads every structure into lib; returns the named top cell.  Throws on a malformed file, an
// unknown layer/datatype pair, or a missing top cell.
const Cell& read_gds(Library& lib, const std::string& path, const std::string& top);
}
