# Sourced by the benchmark scripts: figure NAME VALUE UNIT WHAT writes the
# short report reports/figures/NAME.txt (a Tcl dict, read by bin/unmet
# against the specification's target), which is committed with the change it
# measures.  `commit` names the tree measured (tech/provenance.tcl: HEAD's
# short hash, "+changes" when the work tree differs from it); a script
# that measures another tree than this one sets FIGURE_COMMIT (ci_time).
figure() {
  local name=$1 value=$2 unit=$3 what=$4
  local commit=${FIGURE_COMMIT:-$(tclsh tech/provenance.tcl)}
  mkdir -p reports/figures
  {
    echo "# written by $0 on $(date -u +%Y-%m-%d); do not edit (re-run the script)"
    echo "value $value"
    echo "unit $unit"
    echo "cores $(nproc)"
    echo "date $(date -u +%Y-%m-%d)"
    echo "commit $commit"
    echo "what {$what}"
  } > reports/figures/$name.txt
  echo "figure $name: $value $unit on $(nproc) cores, commit $commit -> reports/figures/$name.txt"
}
