#!/bin/sh
# The turn-on study's runs (doc/turn-on-study.md), outside sign-off: the turn_on deck at tt on the
# committed pump and on copies with one cure taken out each, and the charge deck's step record.
# Writes build/study/NAME.out. Usage: benches/study.sh [KIT]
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
pump=designs/$kit/chargepump.spice

# copies with one cure out: the kick capacitors on VBP and VBN held still, those on VBPC and VBNC
# held still, and the pre-charge switches held off
sed 's/^XCKP UPK VBP UPK UPK/XCKP VDD VBP VDD VDD/; s/^XCKN DNK IBIAS DNK DNK/XCKN VDD IBIAS VDD VDD/' $pump > $out/pump_nokick.spice
sed 's/^XCKPC UPK VBPC UPK UPK/XCKPC VDD VBPC VDD VDD/; s/^XCKNC DNK VBNC DNK DNK/XCKNC VDD VBNC VDD VDD/' $pump > $out/pump_nogatekick.spice
sed 's/^XSPCU A PCUB ARS VDD/XSPCU A VDD ARS VDD/; s/^XSPCD B PCD BRS VSS/XSPCD B VSS BRS VSS/' $pump > $out/pump_noprecharge.spice
for f in nokick nogatekick noprecharge; do
  cmp -s $pump $out/pump_$f.spice && { echo "study.sh: pump_$f.spice is the pump unchanged" >&2; exit 1; }
done
printf '%s\nset num_threads=1\n' "$init" > $out/.spiceinit

run() {  # name deck pump [extra .param line]
  { head -1 benches/$2.sp; echo "$lib"; echo "$par"; echo "${4:-}"; echo ".include $root/designs/$kit/pump.param"
    echo ".include $3"; tail -n +2 benches/$2.sp; } > $out/$1.sp
  (cd $out && ngspice -b $1.sp > $1.out 2>&1)
}
run turn_on turn_on $root/$pump &
run turn_on_nokick turn_on $root/$out/pump_nokick.spice &
run turn_on_nogatekick turn_on $root/$out/pump_nogatekick.spice &
run turn_on_noprecharge turn_on $root/$out/pump_noprecharge.spice &
wait
run charge_step_10p charge_step $root/$pump ".param tmax=10p" &
run charge_step_100p charge_step $root/$pump ".param tmax=100p" &
wait
for f in turn_on turn_on_nokick turn_on_nogatekick turn_on_noprecharge charge_step_10p charge_step_100p; do
  echo "== $f"; grep -E '^[a-z0-9_]+ += ' $out/$f.out
done
