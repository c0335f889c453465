#!/usr/bin/env bash
# Writes the model sections and parameters of one corner (typ, slow, fast) for hand runs of a
# deck, as signoff's $SIGNOFF_HEADER gives them in its own runs. The corner table is the limits
# file's; this script only spells it out for ngspice. Four more are the specification's
# crossings, which the limits file has no corner for (make crossings): cold (slow at -40 C),
# hot (fast at 125 C on slow's supply), and passives against transistors: ss_bcs (slow's
# transistors, supply and temperature with the fast resistors and capacitors) and ff_wcs (fast's
# with the slow ones); the bipolar devices stay with the transistors.
set -euo pipefail
m=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case "${1:?corner}" in
  typ)    p=tt; r=typ; h=typ; v=1.2;  t=27;  g=1.0 ;;
  slow)   p=ss; r=wcs; h=wcs; v=1.14; t=125; g=0.95 ;;
  fast)   p=ff; r=bcs; h=bcs; v=1.26; t=-40; g=1.05 ;;
  cold)   p=ss; r=wcs; h=wcs; v=1.14; t=-40; g=0.95 ;;
  hot)    p=ff; r=bcs; h=bcs; v=1.14; t=125; g=0.95 ;;
  ss_bcs) p=ss; r=bcs; h=wcs; v=1.14; t=125; g=0.95 ;;
  ff_wcs) p=ff; r=wcs; h=bcs; v=1.26; t=-40; g=1.05 ;;
  *) echo "unknown corner $1" >&2; exit 1 ;;
esac
d=$p; [ "$p" = tt ] && d=tt
cat <<H
* corner $1 (hand runs; signoff writes its own header)
.lib $m/cornerMOSlv.lib mos_$p
.lib $m/cornerMOShv.lib mos_$p
.lib $m/cornerRES.lib res_$r
.lib $m/cornerCAP.lib cap_$r
.lib $m/cornerHBT.lib hbt_$h
.lib $m/cornerDIO.lib dio_$d
.temp $t
.param vdd=$v
.param vreg=$g
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
H
