# ------------------------------------------------------------------
# magic_fake.sh   stand-in for Magic that fails part way
# ------------------------------------------------------------------
# sh magic_fake.sh MODE -dnull -noconsole -rcfile RC SCRIPT
# partial writes half a GDS under its temporary name and a cut LEF in
# place of the view, then exits 3. silent writes nothing and exits 0.

mode=$1
shift
for script; do :; done
root=$(dirname "$(dirname "$script")")
cell=$MAVOTE_CELL

case $mode in
    partial)
        printf 'HEADER' > "$root/build/gds/$cell.gds.part"
        printf 'VERSION 5.8 ;\nMACRO %s\n' "$cell" > "$root/build/lef/$cell.lef"
        exit 3 ;;
    silent)
        exit 0 ;;
esac
echo "magic_fake: unknown mode $mode" >&2
exit 2
