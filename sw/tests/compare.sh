#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# compare.sh           header addresses against the package's
# ---------------------------------------------------------------------------
# usage: compare.sh ADDRESSES_BINARY PACKAGE TESTBENCH FOLDER
set -euo pipefail
binary=$1 package=$2 testbench=$3 folder=$4
mkdir -p "$folder"

"$binary" > "$folder/header.txt"
iverilog -g2012 -o "$folder/addresses.vvp" "$package" "$testbench"
vvp -n "$folder/addresses.vvp" > "$folder/package.txt"

lines=$(wc -l < "$folder/package.txt")
[ "$lines" -ge 10 ] || { echo "compare.sh: the package gave $lines lines" >&2; exit 1; }
diff "$folder/package.txt" "$folder/header.txt"
echo "compare.sh: $lines addresses and values agree"
