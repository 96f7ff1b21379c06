// GDSII stream writer: hierarchy (SREF) and arrays (AREF) kept, 1 nm database unit,
// fixed timestamps so that two runs give byte-identical files.
#pragma once
#include <string>
#include "geom/geom.hpp"

namespace rudet::geom {
std::string gds_bytes(const Cell& top, const std::string& libname = "rudet");
void write_gds(const Cell& top, const std::string& path);
}
