#!/usr/bin/env bash
# tools/setup.sh -- install what chargesheet uses on a fresh Debian machine and
# check the EDA tools' versions against the minimum each (the README's table).
#
# Debian packages: tcl (tclsh 8.6), tcl-dev, tcllib, coreutils (sha256sum),
# util-linux (setpriv: every tool runs as a child that dies with the main job),
# patch (tests/mutant.tcl applies the planted code bugs to a copy of the tree).
# The EDA tools are not Debian's (too old or absent): they must be on PATH,
# with the sky130A kit in $PDK_ROOT. Debian's iverilog 12, yosys 0.52 and
# ngspice 44 are refused by name and version.
set -u
pkgs="tcl tcl-dev tcllib coreutils util-linux patch"
missing=""
for p in $pkgs; do
    dpkg -s "$p" >/dev/null 2>&1 || missing="$missing $p"
done
if [ -n "$missing" ]; then
    SUDO=""; [ "$(id -u)" -ne 0 ] && SUDO="sudo"
    $SUDO apt-get update -qq && $SUDO apt-get install -y -qq $missing >/dev/null || {
        echo "setup: apt-get could not install:$missing" >&2; exit 1; }
fi

# version_ge A B -- true when dotted version A >= B (numeric, field by field).
version_ge() {
    local IFS=.
    local -a a=($1) b=($2)
    local i
    for ((i = 0; i < ${#b[@]}; i++)); do
        local x=${a[i]:-0} y=${b[i]:-0}
        ((10#$x > 10#$y)) && return 0
        ((10#$x < 10#$y)) && return 1
    done
    return 0
}

fail=0
# need TOOL MINIMUM VERSION-COMMAND PATTERN -- TOOL on PATH, and the first
# match of PATTERN (an extended regexp whose first group is the dotted
# version) in VERSION-COMMAND's output at least MINIMUM.
need() {
    local tool=$1 min=$2 cmd=$3 pattern=$4 out version
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: MISSING $tool (not on PATH; version $min or newer wanted)" >&2; fail=1; return
    fi
    out=$(eval "$cmd" 2>&1 | head -5)
    version=$(echo "$out" | sed -nE "s/.*$pattern.*/\\1/p" | head -1)
    if [ -z "$version" ]; then
        echo "setup: $tool: no version in: $(echo "$out" | head -2 | tr '\n' ' ')" >&2; fail=1; return
    fi
    if ! version_ge "$version" "$min"; then
        echo "setup: $tool $version is older than $min ($(command -v "$tool"))" >&2; fail=1; return
    fi
    echo "setup: $tool $version (>= $min)"
}
need ngspice  45      "ngspice -v"                            "ngspice-([0-9]+)"
need magic    8.3.629 "magic -dnull -noconsole --version"     "^([0-9]+\.[0-9]+\.[0-9]+)"
need netgen   1.5.321 "echo quit | netgen -batch"             "Netgen ([0-9]+\.[0-9]+\.[0-9]+)"
need klayout  0.30    "klayout -v"                            "KLayout ([0-9]+\.[0-9]+(\.[0-9]+)?)"
need sta      3.1.0   "sta -version"                          "^([0-9]+\.[0-9]+\.[0-9]+)"
need yosys    0.69    "yosys -V"                              "Yosys ([0-9]+\.[0-9]+)"
need iverilog 13.0    "iverilog -V"                           "Icarus Verilog version ([0-9]+\.[0-9]+)"
need vvp      13.0    "vvp -V"                                "runtime version ([0-9]+\.[0-9]+)"
need tclsh    8.6     "echo 'puts [info patchlevel]' | tclsh" "^([0-9]+\.[0-9]+)"
need setpriv  2.33    "setpriv --version"                     "util-linux ([0-9]+\.[0-9]+)"
need patch    2.7     "patch --version"                       "GNU patch ([0-9]+\.[0-9]+)"
if ! echo 'package require tcltest; package require sha256; puts ok' | tclsh 2>/dev/null | grep -q ok; then
    echo "setup: tcllib not found by tclsh" >&2; fail=1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
    echo "setup: MISSING sky130A kit: PDK_ROOT='${PDK_ROOT:-}' has no sky130A" >&2; fail=1
fi
[ $fail -eq 0 ] && echo "setup: all tools present"
exit $fail
