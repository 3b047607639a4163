#!/bin/sh
# Conversion figures from the bench's waveforms
set -e
level=$(awk "BEGIN { print ${SIGNOFF_VDD:?} / 2 }")
python3 tools/pfm_measure.py conversion "${SIGNOFF_DIR:?}/conversion.txt" --level "$level" \
  --clk 'v(clk)' --p 'v(xmacro.pulsep)' --n 'v(xmacro.pulsen)' \
  --dout 'v(dout0)' 'v(dout1)' 'v(dout2)' 'v(dout3)' 'v(dout4)' --t0 170n
