#!/bin/sh
# Supply current over whole clock cycles: FILE T0 T1 NAME
set -e
level=$(awk "BEGIN { print ${SIGNOFF_VDD:?} / 2 }")
python3 tools/pfm_measure.py current "${SIGNOFF_DIR:?}/$1" --level "$level" --clk 'v(clk)' \
  --supply 'i(vdda)' --supply 'i(vddd)' --negate --vdd "$SIGNOFF_VDD" --t0 "$2" --t1 "$3" --name "$4"
