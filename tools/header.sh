#!/usr/bin/env bash
# Writes the model and corner header of one corner of the locked limits, as the sign-off writes it,
# for block decks run by make targets (tools/simblock). Usage: tools/header.sh CORNER
set -euo pipefail
: "${PDK_ROOT:?PDK_ROOT is not set}"
M=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case "${1:-}" in
  tt)      mos=mos_tt; res=res_typ; cap=cap_typ; vdd=3.3; temp=27;  vddd=1.2 ;;
  ss_cold) mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=3.0; temp=-40; vddd=1.08 ;;
  ss_hot)  mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=3.0; temp=85;  vddd=1.08 ;;
  ff_cold) mos=mos_ff; res=res_bcs; cap=cap_bcs; vdd=3.6; temp=-40; vddd=1.32 ;;
  # crossings that the specification's ranges allow beyond the four sign-off corners (run by
  # `make crossings`, outside CI): slow and cold at the low supply with typical passives; fast and
  # hot at the low supply; slow transistors with fast (bcs) passives, hot, low supply (the OTRA at its
  # slowest against the filter at its fastest); fast transistors with slow (wcs) passives, cold, high
  # supply
  x_ss_cold) mos=mos_ss; res=res_typ; cap=cap_typ; vdd=3.0; temp=-40; vddd=1.08 ;;
  x_ff_hot)  mos=mos_ff; res=res_typ; cap=cap_typ; vdd=3.0; temp=85;  vddd=1.08 ;;
  x_ss_bcs)  mos=mos_ss; res=res_bcs; cap=cap_bcs; vdd=3.0; temp=85;  vddd=1.08 ;;
  x_ff_wcs)  mos=mos_ff; res=res_wcs; cap=cap_wcs; vdd=3.6; temp=-40; vddd=1.32 ;;
  *) echo "header.sh: unknown corner '${1:-}' (tt ss_cold ss_hot ff_cold x_ss_cold x_ff_hot x_ss_bcs x_ff_wcs)" >&2; exit 2 ;;
esac
cat <<HDR
* corner $1 (written by tools/header.sh)
.lib $M/cornerMOSlv.lib $mos
.lib $M/cornerMOShv.lib $mos
.lib $M/cornerRES.lib $res
.lib $M/cornerCAP.lib $cap
.lib $M/cornerDIO.lib ${mos/mos_/dio_}
.option seed=1
.temp $temp
.param vdd=$vdd
.param vddd=$vddd
HDR
