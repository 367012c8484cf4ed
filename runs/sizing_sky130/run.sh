#!/usr/bin/env bash
set -eu
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
library="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
init=$(tclsh <<< "lappend auto_path {$here/../../lib}; package require ronotasizer
puts [join [dict get [::ronotasizer::kit::load sky130] models init] \\n]")
[ -n "$init" ] || { echo "the sky130 kit description gives no ngspice settings" >&2; exit 1; }

# name type corner temperature vdd current L nf
groups="
in        nfet ss 125 1.62 8u  4   32
tail      nfet ss 125 1.62 16u 8   16
src       pfet ss 125 1.62 8u  16  8
srcctl    pfet ss 125 1.62 4u  4   4
pcas      pfet ss 125 1.62 4u  0.5 4
ncas      nfet ss 125 1.62 4u  1   2
sink      nfet ss 125 1.62 4u  20  4
cmfb      nfet ss 125 1.62 1u  1   2
cmload    pfet ss 125 1.62 2u  4   2
comp      nfet ss 125 1.62 1n  4   22
in_cold   nfet ss -40 1.62 8u  4   32
tail_cold nfet ss -40 1.62 16u 8   16
cmfb_cold nfet ss -40 1.62 1u  1   2
"

echo "# written by runs/sizing_sky130/run.sh; one ngspice run per device group, figures at the listed corner"
printf '%-10s %-5s %-3s %5s %5s %6s %5s %4s  %s\n' group type proc temp vdd id L nf figures
echo "$groups" | while read -r name type corner temp vdd current l nf; do
    [ -n "$name" ] || continue
    folder="$work/$name"
    mkdir -p "$folder"
    printf '%s\nset num_threads=1\n' "$init" > "$folder/.spiceinit"
    w=$(awk "BEGIN{print 4*$nf}")
    device="m.xm.msky130_fd_pr__${type}_01v8"
    if [ "$type" = nfet ]; then
        terminals="d g s 0"; bias="vdd d {ibias}"; source_line="vs s 0 0"
    else
        terminals="d g s s"; bias="d 0 {ibias}"; source_line="vs s 0 $vdd"
    fi
    {
        echo "* $name"
        echo ".lib $library $corner"
        echo ".temp $temp"
        echo "$source_line"
        sed -e "s|@I@|$current|; s|@VDD@|$vdd|; s|@IB@|$bias|; s|@M@|$terminals|" \
            -e "s|@MODEL@|${type}_01v8|; s|@L@|$l|; s|@W@|$w|; s|@NF@|$nf|" \
            -e "s|@ID@|@$device[id]|g; s|@GM@|@$device[gm]|g; s|@VDSAT@|@$device[vdsat]|" \
            -e "s|@CGG@|@$device[cgg]|; s|@CDG@|@$device[cdg]|" "$here/device.sp.in"
    } > "$folder/deck.sp"
    if [ "$name" = comp ]; then
        # the output capacitor: gate at the output level, the rest on vss
        sed -i -e 's|^ib .*|vg g 0 0.81|; s|^lfb .*||; s|^vin .*||; s|^cin .*||' \
            -e 's|^xm d g s 0 |xm s g s 0 |; /^noise/,/^print vn_1k_nv/d' \
            -e 's|^let id_ua.*||; s|^let gm.*||; s|^let vgs_v.*||; s|^let vdsat_v.*||' \
            -e 's|^print id_ua.*|print cgg_ff|' "$folder/deck.sp"
    fi
    figures=$(cd "$folder" && ngspice -b deck.sp 2>&1 | grep -E '^[a-z_0-9]+ = ' | awk '{printf "%s=%.4g ", $1, $3}')
    [ -n "$figures" ] || { echo "run of group $name printed no figures" >&2; exit 1; }
    printf '%-10s %-5s %-3s %5s %5s %6s %5s %4s  %s\n' "$name" "$type" "$corner" "$temp" "$vdd" "$current" "$l" "$nf" "$figures"
done
