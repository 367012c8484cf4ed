#!/usr/bin/env bash
# run from the project's root
set -eu
out=runs/sizer_sky130/report.txt
folder=build/runs/sizer_sky130
mkdir -p "$folder"

start=$SECONDS
bin/ronotasizer size signoff/fdota_sky130.limits.toml -config signoff/fdota_sky130.toml -out "$folder/sizer" \
    > "$folder/size.log" 2>&1
size_seconds=$((SECONDS - start))

make all > "$folder/make.log" 2>&1
start=$SECONDS
signoff run signoff/fdota_sky130.toml > "$folder/signoff.log" 2>&1 || true
signoff_seconds=$((SECONDS - start))

for bench in op ac noise cmloop swing; do
    signoff sim signoff/fdota_sky130.toml "$bench" --schematic --samples 0 > "$folder/schematic_$bench.log" 2>&1
done

{
    echo "# written by runs/sizer_sky130/run.sh on $(git rev-parse --short HEAD)"
    echo "sizer, all rounds: $size_seconds s"
    echo "signoff run: $signoff_seconds s, $(tail -n 1 "$folder/signoff.log")"
    echo "ratio: $(awk -v a="$size_seconds" -v b="$signoff_seconds" 'BEGIN { printf "%.2f", a / b }')"
    echo
    echo "## sizer"
    cat "$folder/size.log"
    echo
    echo "## schematic, signoff sim --schematic"
    grep -hE '^(op|ac|noise|cmloop|swing) ' "$folder"/schematic_*.log
} > "$out"
cat "$out"
