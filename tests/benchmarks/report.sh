# Sourced by the benchmark scripts: figure NAME VALUE UNIT WHAT writes the
# short report reports/figures/NAME.txt (a Tcl dict, read by bin/unmet
# against the brief's target), which is committed with the change it
# measures.
figure() {
  local name=$1 value=$2 unit=$3 what=$4
  mkdir -p reports/figures
  {
    echo "# written by $0 on $(date -u +%Y-%m-%d); do not edit (re-run the script)"
    echo "value $value"
    echo "unit $unit"
    echo "cores $(nproc)"
    echo "date $(date -u +%Y-%m-%d)"
    echo "what {$what}"
  } > reports/figures/$name.txt
  echo "figure $name: $value $unit on $(nproc) cores -> reports/figures/$name.txt"
}
