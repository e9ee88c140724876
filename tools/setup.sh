#!/usr/bin/env bash
# tools/setup.sh -- install what chargesheet uses on a fresh Debian machine and
# check the EDA tools' versions against the minimum each (the README's table).
#
# Debian packages: tcl (tclsh 8.6), tcl-dev, tcllib, coreutils (sha256sum),
# util-linux (setpriv: every tool runs as a child that dies with the main job),
# patch (tests/mutant.tcl applies the planted code bugs to a copy of the tree).
#
# The EDA tools: a tool already on PATH is only checked, never installed over.
# A tool missing from PATH is installed from Debian when Debian serves a
# package of it at least as new as the minimum (apt-cache policy's candidate);
# where Debian serves none, or an older one, setup fails naming the tool and
# the version needed, and installs nothing for it. What Debian 13 (trixie)
# serves, looked up with apt-cache policy on 2026-12-19:
#   tool            package     Debian 13        minimum   taken?
#   ngspice         ngspice     44.2+ds-1        45        no, older
#   magic           magic       none             8.3.629   no: build Magic
#   netgen          netgen-lvs  1.5.133-1.2      1.5.321   no, older (its command
#                                                          is netgen-lvs; Debian's
#                                                          `netgen` is a mesher)
#   klayout         klayout     0.30.0-1+b1      0.30      yes
#   sta (OpenSTA)   opensta     0~20191111git... 3.1.0     no, a 2019 snapshot
#   yosys           yosys       0.52-2           0.69      no, older
#   iverilog, vvp   iverilog    12.0-2+b1        13.0      no, older
# The sky130A kit ($PDK_ROOT/sky130A, open_pdks) is no Debian package either.
# So on a fresh Debian 13 machine only KLayout comes from Debian; the others
# must be built and put on PATH (the machine image's own builds are).
set -u
SUDO=""; [ "$(id -u)" -ne 0 ] && SUDO="sudo"
updated=0
# apt_update -- apt-get update, once per run (apt-cache needs fresh lists).
apt_update() {
    [ $updated -eq 1 ] && return 0
    updated=1
    $SUDO apt-get update -qq >/dev/null 2>&1 || echo "setup: apt-get update failed (using the lists there are)" >&2
    return 0
}

pkgs="tcl tcl-dev tcllib coreutils util-linux patch"
missing=""
for p in $pkgs; do
    dpkg -s "$p" >/dev/null 2>&1 || missing="$missing $p"
done
if [ -n "$missing" ]; then
    apt_update
    $SUDO apt-get install -y -qq $missing >/dev/null || {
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

# upstream DEBIAN-VERSION -- the upstream part as dotted digits: no epoch, no
# Debian revision, nothing from the first + or ~ on ("44.2+ds-1" -> 44.2,
# "0~20191111git..." -> 0); empty when it starts with no digit.
upstream() {
    local v=${1#*:}
    v=${v%-*}
    echo "$v" | sed -nE 's/^([0-9]+(\.[0-9]+)*).*/\1/p'
}

# The minimum of each tool (README's table) and the Debian package that
# gives it (the table above).
declare -A min=(
    [ngspice]=45 [magic]=8.3.629 [netgen]=1.5.321 [klayout]=0.30 [sta]=3.1.0
    [yosys]=0.69 [iverilog]=13.0 [vvp]=13.0 [tclsh]=8.6 [setpriv]=2.33 [patch]=2.7
)
declare -A deb=(
    [ngspice]=ngspice [magic]=magic [netgen]=netgen-lvs [klayout]=klayout
    [sta]=opensta [yosys]=yosys [iverilog]=iverilog [vvp]=iverilog
)
declare -A what=([magic]="Magic" [netgen]="Netgen (LVS)" [sta]="OpenSTA" [iverilog]="Icarus Verilog" [vvp]="Icarus Verilog")

fail=0
reported=" "
# refuse TOOL WHY -- the tool is missing and Debian cannot give it: say so
# with the version needed; need does not repeat it.
refuse() {
    local t=$1
    echo "setup: MISSING $t (${what[$t]:-$t} ${min[$t]} or newer): not on PATH, and $2; build it and put it on PATH" >&2
    fail=1
    reported="$reported$t "
}

# EDA tools missing from PATH: Debian's package where it is new enough.
install=""
for t in ngspice magic netgen klayout sta yosys iverilog vvp; do
    command -v "$t" >/dev/null 2>&1 && continue
    p=${deb[$t]}
    if ! command -v apt-cache >/dev/null 2>&1; then
        refuse "$t" "no apt-cache here to ask Debian for $p"; continue
    fi
    apt_update
    cand=$(apt-cache policy "$p" 2>/dev/null | sed -nE 's/^ *Candidate: *//p' | head -1)
    if [ -z "$cand" ] || [ "$cand" = "(none)" ]; then
        refuse "$t" "Debian serves no $p package"; continue
    fi
    v=$(upstream "$cand")
    if [ -z "$v" ] || ! version_ge "$v" "${min[$t]}"; then
        refuse "$t" "Debian's $p $cand is older"; continue
    fi
    case " $install " in *" $p "*) ;; *) install="$install $p" ;; esac
done
if [ -n "$install" ]; then
    echo "setup: installing Debian's$install (missing from PATH)"
    $SUDO apt-get install -y -qq $install >/dev/null || {
        echo "setup: apt-get could not install:$install" >&2; exit 1; }
fi

# need TOOL VERSION-COMMAND PATTERN -- TOOL on PATH, and the first match of
# PATTERN (an extended regexp whose first group is the dotted version) in
# VERSION-COMMAND's output at least the tool's minimum.
need() {
    local tool=$1 cmd=$2 pattern=$3 m=${min[$1]} out version
    case "$reported" in *" $tool "*) return ;; esac
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: MISSING $tool (not on PATH; version $m or newer wanted)" >&2; fail=1; return
    fi
    out=$(eval "$cmd" 2>&1 | head -5)
    version=$(echo "$out" | sed -nE "s/.*$pattern.*/\\1/p" | head -1)
    if [ -z "$version" ]; then
        echo "setup: $tool: no version in: $(echo "$out" | head -2 | tr '\n' ' ')" >&2; fail=1; return
    fi
    if ! version_ge "$version" "$m"; then
        echo "setup: $tool $version is older than $m ($(command -v "$tool"))" >&2; fail=1; return
    fi
    echo "setup: $tool $version (>= $m)"
}
need ngspice  "ngspice -v"                            "ngspice-([0-9]+)"
need magic    "magic -dnull -noconsole --version"     "^([0-9]+\.[0-9]+\.[0-9]+)"
need netgen   "echo quit | netgen -batch"             "Netgen ([0-9]+\.[0-9]+\.[0-9]+)"
need klayout  "klayout -v"                            "KLayout ([0-9]+\.[0-9]+(\.[0-9]+)?)"
need sta      "sta -version"                          "^([0-9]+\.[0-9]+\.[0-9]+)"
need yosys    "yosys -V"                              "Yosys ([0-9]+\.[0-9]+)"
need iverilog "iverilog -V"                           "Icarus Verilog version ([0-9]+\.[0-9]+)"
need vvp      "vvp -V"                                "runtime version ([0-9]+\.[0-9]+)"
need tclsh    "echo 'puts [info patchlevel]' | tclsh" "^([0-9]+\.[0-9]+)"
need setpriv  "setpriv --version"                     "util-linux ([0-9]+\.[0-9]+)"
need patch    "patch --version"                       "GNU patch ([0-9]+\.[0-9]+)"
if ! echo 'package require tcltest; package require sha256; puts ok' | tclsh 2>/dev/null | grep -q ok; then
    echo "setup: tcllib not found by tclsh" >&2; fail=1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
    echo "setup: MISSING sky130A kit: PDK_ROOT='${PDK_ROOT:-}' has no sky130A (open_pdks' sky130A, built with\
 open_pdks 1.0.493 for the samples; Debian serves no sky130 kit)" >&2; fail=1
fi
[ $fail -eq 0 ] && echo "setup: all tools present"
exit $fail
