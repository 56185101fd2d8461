#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "cell/points.h"

namespace dd::report {

struct PendingRow {
  std::string key;
  std::string reason;
  int line = 0;
};

// signoff/pending: one row a line, the key and then its reason. Blank lines are skipped; a row
// without a reason is an error, and so is a missing file.
std::vector<PendingRow> read_pending(const std::filesystem::path& path);
std::vector<PendingRow> parse_pending(const std::string& text, const std::string& source);

// A timing arc left out of a written library, named as
// left-out:METHOD/CORNER/CELL/RELATED-OUTPUT/TIMING_TYPE, with /WHEN added for a conditional arc.
// Its reason gives the measured worst error as "worst N.N %" and may add points that signoff found,
// each as "at T ns, L pF", which characterise then simulates and the gate judges.
struct LeftOutArc {
  std::string method, corner, cell, related, output, timing_type, when;
  double worst_pct = 0;
  std::vector<cell::TablePoint> points;
  int line = 0;
};

std::vector<LeftOutArc> left_out_arcs(const std::vector<PendingRow>& rows, const std::string& source);

std::string arc_key(const std::string& method, const std::string& corner, const std::string& cell,
                    const std::string& related, const std::string& output, const std::string& timing_type,
                    const std::string& when);
std::string arc_key(const LeftOutArc& arc);

// Rows may not name an accuracy check: no part of a key between colons and slashes may be signoff's
// arcs or reference, or one of our own gates. The one exception is a capacitance item of signoff's arcs
// check (NAME:arcs:CELL/CORNER/capacitance/PIN) whose reason starts with 'tool:'. Returns the offending rows.
std::vector<PendingRow> rows_naming_accuracy_checks(const std::vector<PendingRow>& rows);
bool tool_capacitance_row(const PendingRow& row);

// Rows that signoff reads for the configuration NAME (NAME:CHECK or NAME:CHECK:ITEM, NAME may hold *)
// and whose reason does not start with 'tool:'. With none, a SIGNOFF OPEN stands on tool rows alone.
std::vector<PendingRow> signoff_rows_not_tool(const std::vector<PendingRow>& rows, const std::string& configuration);

}  // namespace dd::report
