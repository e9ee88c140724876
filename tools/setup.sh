#!/usr/bin/env bash
# tools/setup.sh -- install what chargesheet uses on a fresh Debian machine and
# check the EDA tools. Debian packages: tcl (tclsh 8.6), tcl-dev, tcllib,
# coreutils (sha256sum). The EDA tools (ngspice 45, magic 8.3, netgen,
# klayout, sta, yosys, iverilog) are not Debian's (too old or absent): they
# must be on PATH, with the sky130A kit in $PDK_ROOT.
set -u
pkgs="tcl tcl-dev tcllib coreutils"
missing=""
for p in $pkgs; do
    dpkg -s "$p" >/dev/null 2>&1 || missing="$missing $p"
done
if [ -n "$missing" ]; then
    SUDO=""; [ "$(id -u)" -ne 0 ] && SUDO="sudo"
    $SUDO apt-get update -qq && $SUDO apt-get install -y -qq $missing >/dev/null || {
        echo "setup: apt-get could not install:$missing" >&2; exit 1; }
fi

fail=0
need() {  # need TOOL VERSION-COMMAND PATTERN
    if ! command -v "$1" >/dev/null 2>&1; then
        echo "setup: MISSING $1 (not on PATH)" >&2; fail=1; return
    fi
    out=$(eval "$2" 2>&1 | head -5)
    if ! echo "$out" | grep -Eq "$3"; then
        echo "setup: WRONG VERSION of $1: wanted /$3/, got: $(echo "$out" | head -2 | tr '\n' ' ')" >&2; fail=1
    fi
}
need ngspice  "ngspice -v"                          "ngspice-45"
need magic    "magic -dnull -noconsole --version"   "^8\.3"
need netgen   "echo quit | netgen -batch"           "[Nn]etgen"
need klayout  "klayout -v"                          "KLayout"
need sta      "sta -version"                        "^[0-9]"
need yosys    "yosys -V"                            "Yosys"
need iverilog "iverilog -V"                         "Icarus Verilog"
need vvp      "vvp -V"                              "Icarus Verilog"
need tclsh    "echo 'puts [info patchlevel]' | tclsh" "^8\.6"
if ! echo 'package require tcltest; package require sha256; puts ok' | tclsh 2>/dev/null | grep -q ok; then
    echo "setup: tcllib not found by tclsh" >&2; fail=1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
    echo "setup: MISSING sky130A kit: PDK_ROOT='${PDK_ROOT:-}' has no sky130A" >&2; fail=1
fi
[ $fail -eq 0 ] && echo "setup: all tools present"
exit $fail
