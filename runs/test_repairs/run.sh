#!/usr/bin/env bash
# Apply each deliberate test bug under mutants/ to a copy of the tree and run the test
# files of its part there; results.txt lists the tests that failed on each.
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=${WORK:-$(mktemp -d)}
jobs=${JOBS:-2}

files_of() {
    case $1 in
        characterise) echo "characterise.test tables.test" ;;
        noise) echo "noise.test ota_noise.test prediction.test extracted.test compare.test" ;;
        sizer) echo "sizer.test" ;;
        layout) echo "layout.test" ;;
        benches) echo "benches.test schematic.test" ;;
        lead) echo "limits.test kit.test" ;;
        runner) echo "runner.test" ;;
    esac
}

one() {
    local patch=$1
    local part name copy files
    part=$(basename "$(dirname "$patch")")
    name=$(basename "$patch" .patch)
    copy=$work/$part-$name
    files=$(files_of "$part")
    rm -rf "$copy"
    mkdir -p "$copy/build"
    rsync -a --exclude .git --exclude build "$root/" "$copy/"
    cp -al "$root/build/tables" "$copy/build/"
    export HOME=$copy/home
    mkdir -p "$HOME/.xschem"
    cd "$copy"
    if ! patch -p1 -s --no-backup-if-mismatch < "$patch" > "$copy/apply.txt" 2>&1; then
        echo "$part $name does not apply"
        return
    fi
    tclsh tests/all.tcl -file "$files" > "$copy/tests.txt" 2>&1

    # ota_noise-1.8 fails on the product too, as tests/misses says
    local failed
    failed=$(grep -E '^==== \S+ FAILED$' "$copy/tests.txt" | awk '$2 != "ota_noise-1.8" {print $2}' | tr '\n' ' ')
    echo "$part $name ${failed:-none}$(grep -q '^Test file error' "$copy/tests.txt" && echo ' file-error')"
    cd "$root"
    rm -rf "$copy"
}
export -f one files_of
export work root

{
    echo "# written by runs/test_repairs/run.sh at $(git -C "$root" rev-parse --short HEAD): part, deliberate test bug, tests that failed"
    find "$here/mutants" -name '*.patch' | sort | xargs -P "$jobs" -I{} bash -c 'one {}' | sort
} > "$here/results.txt"
