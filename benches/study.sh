#!/bin/sh
# The turn-on study's runs (doc/turn-on-study.md), outside sign-off: each study deck with the kit's
# tt models, the corner's parameters and the committed pump, once as sized and once with the
# pre-charge switches held off. Writes build/study/NAME.out. Usage: benches/study.sh [KIT]
set -eu
kit=${1:-sky130}
root=$(pwd)
out=build/study
mkdir -p $out
case $kit in
  sky130) lib=".lib ${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt"
          init="set ngbehavior=hsa
set ng_nomodcheck"
          par=".param vlo=0.35 vhi=1.45 iref=10e-6 vdd=1.8 fref=4.6035e6 tphase=1e-9 tedge=100e-12" ;;
  *) echo "study.sh: no study set up for kit $kit" >&2; exit 2 ;;
esac
sed 's/^XSPCU A PCUB AR VDD/XSPCU A VDD AR VDD/; s/^XSPCD B PCD BR VSS/XSPCD B VSS BR VSS/' \
  designs/$kit/chargepump.spice > $out/chargepump_nopc.spice
printf '%s\nset num_threads=1\n' "$init" > $out/.spiceinit
run() {  # name deck pump [extra .param line]
  { head -1 benches/$2.sp; echo "$lib"; echo "$par"; echo "${4:-}"; echo ".include $root/designs/$kit/pump.param"
    echo ".include $3"; tail -n +2 benches/$2.sp; } > $out/$1.sp
  (cd $out && ngspice -b $1.sp > $1.out 2>&1)
}
run turn_on turn_on $root/designs/$kit/chargepump.spice &
run turn_on_nopc turn_on $root/$out/chargepump_nopc.spice &
run turn_on_probe turn_on_probe $root/designs/$kit/chargepump.spice &
run charge_step_10p charge_step $root/designs/$kit/chargepump.spice ".param tmax=10p" &
run charge_step_100p charge_step $root/designs/$kit/chargepump.spice ".param tmax=100p" &
wait
for f in turn_on turn_on_nopc turn_on_probe charge_step_10p charge_step_100p; do
  echo "== $f"; grep -E '^[a-z0-9_]+ += ' $out/$f.out
done
