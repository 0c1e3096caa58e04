#!/bin/sh
# Runs a testbench from starting values for its operating point: each cell named after the
# testbench is first solved alone, in benches/starting/CELL.sp, and every node voltage of that run
# that no source drives becomes a .nodeset line of the testbench. With ca and the bias cell
# together, ngspice's gmin stepping at 1e-15 S ended on some extractions with the bias cell off,
# or ran a resistor model out of range, which voids the run. Which extractions did so followed
# Magic's net order, which differs from one layout run to the next.
set -eu
deck=${1:?usage: starting_values.sh TESTBENCH CELL...}
shift
run=${SIGNOFF_DIR:?signoff sets SIGNOFF_DIR for a command}
header=${SIGNOFF_HEADER:?signoff sets SIGNOFF_HEADER for a command}
netlist=${SIGNOFF_NETLIST:?signoff sets SIGNOFF_NETLIST for a command}
root=$(pwd)
[ -f "$root/$deck" ] || { echo "starting_values.sh: no testbench $deck" >&2; exit 1; }
[ $# -gt 0 ] || { echo "starting_values.sh: no cell to start from" >&2; exit 1; }
: > "$run/starting.spice"
for cell in "$@"; do
    start="$root/benches/starting/$cell.sp"
    [ -f "$start" ] || { echo "starting_values.sh: no starting deck $start" >&2; exit 1; }
    # the cell alone
    {
        sed -n 1p "$start"
        echo ".include $header"
        echo ".include $netlist"
        sed 1d "$start"
    } > "$run/starting_$cell.sp"
    if ! (cd "$run" && ngspice -b "starting_$cell.sp" > "starting_$cell.log" 2>&1) || grep -q -i "error" "$run/starting_$cell.log"; then
        tail -n 20 "$run/starting_$cell.log" >&2
        echo "starting_values.sh: the operating point of $cell alone failed" >&2
        exit 1
    fi
    [ -s "$run/starting_$cell.txt" ] || { echo "starting_values.sh: $cell alone printed no node voltage" >&2; exit 1; }
    # nodes that a source of the starting deck drives keep the testbench's own level
    driven=$(awk 'tolower($1) ~ /^v/ { print $2; print $3 }' "$start" | tr 'A-Z' 'a-z' | sort -u | tr '\n' ' ')
    awk -v driven=" $driven " -v cell="$cell" '
        NF != 3 || $2 != "=" { print "starting_values.sh: unread line of " cell ": " $0 > "/dev/stderr"; failed = 1; next }
        $1 ~ /#/ || $1 ~ /^m\./ { next }
        index(driven, " " tolower($1) " ") { next }
        { printf ".nodeset v(%s)=%s\n", $1, $3; count++ }
        END { if (failed || count == 0) exit 1 }
    ' "$run/starting_$cell.txt" >> "$run/starting.spice"
done
# the testbench with the starting values, less its own .param lines for what the header sets,
# since a later .param line overrides an earlier one
set=$(awk 'tolower($1) == ".param" { gsub(/[ \t]*=[ \t]*/, "="); for (field = 2; field <= NF; field++) if (split($field, part, "=") == 2) print tolower(part[1]) }' "$header" | tr '\n' ' ')
{
    sed -n 1p "$root/$deck"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $run/starting.spice"
    sed 1d "$root/$deck" | awk -v set=" $set " '
        tolower($1) == ".param" && NF >= 2 {
            name = tolower($2); sub(/=.*/, "", name)
            if (index(set, " " name " ")) { print "* set by the header: " $0; next }
        }
        { print }'
} > "$run/run.sp"
cd "$run"
ngspice -b run.sp
