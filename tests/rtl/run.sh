#!/bin/sh
# Icarus self-check of peak_search, from the repository root: sh tests/rtl/run.sh [work folder]
out=${1:-build/rtl}
mkdir -p "$out" || exit 1

cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
test -f "$cells/sg13g2_stdcell.v" || { echo "run.sh: no kit cells under PDK_ROOT"; exit 1; }
iverilog -g2012 -gno-specify -o "$out/peak_search_tb.vvp" tests/rtl/peak_search_tb.sv rtl/peak_search.sv \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" 2>"$out/iverilog.log" || { cat "$out/iverilog.log"; exit 1; }
vvp -N "$out/peak_search_tb.vvp" > "$out/peak_search_tb.log" 2>&1
status=$?
cat "$out/peak_search_tb.log"

# A bench that stops early leaves no summary, so that counts as a failure too.
tail -n 1 "$out/peak_search_tb.log" | grep -Eq '^[0-9]+ passed, 0 failed$' || exit 1
exit $status
