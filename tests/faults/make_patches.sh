#!/usr/bin/env bash
# ------------------------------------------------------------------
# make_patches.sh   write the mav_cbff_1 fault patches
# ------------------------------------------------------------------
# Run from the project root after mav_cbff_1 is redrawn, because the
# patches hold lines of the committed .mag.
set -euo pipefail
cd "$(dirname "$0")/../.."

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/a/mag" "$work/a/spice"
cp mag/mav_cbff_1.mag "$work/a/mag/"
cp spice/mav_cbff_1.spice "$work/a/spice/"

# diff -u with fixed labels, so that the patch carries no dates
pair() {
    diff -u --label "a/$1" --label "b/$1" "$work/a/$1" "$work/b/$1" || true
}
fresh() {
    rm -rf "$work/b"
    cp -r "$work/a" "$work/b"
}

# poly contact of M4's gate (column 3, y 1.96 to 2.12 um), the only one of CBG
fresh
grep -qx 'rect 195 392 227 424' "$work/b/mag/mav_cbff_1.mag"
sed -i '/^<< polycont >>$/,/^<< /{/^rect 195 392 227 424$/d}' "$work/b/mag/mav_cbff_1.mag"
{
    printf '%s\n' 'deliberate test bug: the poly contact on the gate of M4 in mav_cbff_1 is' \
        'removed, so CBG no longer reaches the bridge transistor. lvs must fail.' \
        'Written by tests/faults/make_patches.sh.' ''
    pair mag/mav_cbff_1.mag
} > tests/faults/cbg_open.patch

# Metal1 from the CBG n contact on column 33 down to the VSS rail
fresh
sed -i '/^<< metal1 >>$/a rect 1731 0 1763 110' "$work/b/mag/mav_cbff_1.mag"
sed -i '/^XM/s/\bCBG\b/VSS/g' "$work/b/spice/mav_cbff_1.spice"
{
    printf '%s\n' 'deliberate test bug: CBG of mav_cbff_1 is tied to VSS in the layout (Metal1' \
        'from the CBG contact to the rail) and in the schematic, so lvs still passes' \
        'while the bridge never turns on. spec:bridge_cbg_high must fail.' \
        'Written by tests/faults/make_patches.sh.' ''
    pair mag/mav_cbff_1.mag
    pair spice/mav_cbff_1.spice
} > tests/faults/cbg_tied_vss.patch

# D and CLK exchanged in the labels and in the schematic's nets
fresh
sed -i 's/^\(rlabel .*\) D$/\1 TMP/; s/^\(rlabel .*\) CLK$/\1 D/; s/^\(rlabel .*\) TMP$/\1 CLK/' \
    "$work/b/mag/mav_cbff_1.mag"
sed -i '/^XM/{s/\bCLK\b/TMP/g; s/\bD\b/CLK/g; s/\bTMP\b/D/g}' "$work/b/spice/mav_cbff_1.spice"
{
    printf '%s\n' 'deliberate test bug: the D and CLK labels of mav_cbff_1 are exchanged in the' \
        'layout and the nets D and CLK in the schematic, so lvs still passes while the' \
        'pin named D clocks the cell. logic must fail.' \
        'Written by tests/faults/make_patches.sh.' ''
    pair mag/mav_cbff_1.mag
    pair spice/mav_cbff_1.spice
} > tests/faults/dclk_swap.patch

# pmos channel of M2 (column 3, p row), painted as poly so that the gate
# line stays whole and SB no longer reaches VDD through it
fresh
grep -qx 'rect 198 562 224 646' "$work/b/mag/mav_cbff_1.mag"
sed -i '/^<< pmos >>$/,/^<< /{/^rect 198 562 224 646$/d}' "$work/b/mag/mav_cbff_1.mag"
sed -i '/^<< poly >>$/a rect 198 562 224 646' "$work/b/mag/mav_cbff_1.mag"
grep -q '^XM2 ' "$work/b/spice/mav_cbff_1.spice"
sed -i '/^XM2 /d' "$work/b/spice/mav_cbff_1.spice"
{
    printf '%s\n' 'deliberate test bug: the cross-coupled load M2 of mav_cbff_1 is removed in' \
        'the layout (its channel painted as poly) and in the schematic, so lvs still' \
        'passes while SB at 1 is held only by the precharge and the sense pair.' \
        'spec:qcrit_sb_q0_high_typ must fail.' \
        'Written by tests/faults/make_patches.sh.' ''
    pair mag/mav_cbff_1.mag
    pair spice/mav_cbff_1.spice
} > tests/faults/m2_removed.patch
