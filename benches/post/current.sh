#!/bin/sh
# Supply current over whole clock cycles: FILE T0 T1 NAME [ammeters to leave out]
set -e
level=$(awk "BEGIN { print ${SIGNOFF_VDD:?} / 2 }")
file=$1 t0=$2 t1=$3 name=$4
shift 4
less=""
for column in "$@"; do less="$less --less $column"; done
python3 tools/pfm_measure.py current "${SIGNOFF_DIR:?}/$file" --level "$level" --clk 'v(clk)' \
  --supply 'i(vdda)' --supply 'i(vddd)' --negate --vdd "$SIGNOFF_VDD" --t0 "$t0" --t1 "$t1" --name "$name" $less
