#!/bin/bash
# tx_digital through the kit's stock flow, then OpenSTA at each library corner
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp

# stock flow, one thread
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" PAM4TX_ROOT="$root" WORK_HOME="$work" NUM_CORES=1

# one library corner a session
final=$work/results/asap7/tx_digital/base
for corner in slow fast; do
  case $corner in slow) libs=WC_NLDM_LIB_FILES ;; fast) libs=BC_NLDM_LIB_FILES ;; esac
  LIBS=$(make -s -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" PAM4TX_ROOT="$root" WORK_HOME="$work" print-$libs | sed 's/^[^:]*: *//') \
  ODB=$final/6_final.odb SPEF=$final/6_final.spef SDC=$root/flow/constraints.sdc \
    openroad -threads 1 -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$corner.rpt" 2>&1
done
