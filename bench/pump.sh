#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# pump.sh              pump current, match, pulse drift and preset
# ---------------------------------------------------------------------------
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/simulate.sh"
source "$(dirname "${BASH_SOURCE[0]}")/pump_dc.sh"

dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
kpmeas=$(pwd)/build/tools/kpmeas
[ -x "$kpmeas" ] || { echo "pump.sh: $kpmeas is not built, run make tools" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
# DC: vctrl held by a source and swept from 0.1 to 0.9 of vdd in 0.01 vdd
# steps, up alone and dn alone, for each of the four settings. Match is the
# worst over the lock window (0.3 to 0.7 of vdd) and over the control window
# (0.2 to 0.8), and the control window's points go to pump.tsv. Pulses:
# up and dn together, 20 ps flat tops with 15 ps edges at 3.2 GHz, into
# 140 fF starting from 0.3, 0.5 and 0.7 of vdd. Cycles 4 to 16 are judged,
# after the dummy node and the bias have settled. Preset: vctrl from 0
# with 170 fF.

period=312.5e-12
pulse_start=100e-12
judge_from=4
judge_to=16
t_pulse_stop=$(awk -v t=$period -v s=$pulse_start -v n=$judge_to 'BEGIN { printf "%.6e", s + n * t + 20e-12 }')
t_preset=200e-12
t_preset_stop=8e-9

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

pump_dc_deck "$dir/pump_dc.sp" 0.1 0.9

for setting in 0 1 2 3; do
for level in 30 50 70; do
    ip0=$(( setting & 1 ? 1 : 0 ))
    ip1=$(( setting >> 1 ))
    cat > "$dir/pump_pulse_s${setting}_v$level.sp" <<DECK
* dll_bias and dll_cp, up and dn pulsing together, setting $setting, vctrl $level % of vdd
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd    vdd    0 {vdd}
Ven    en     0 {vdd}
Vip0   ip0    0 {$ip0*vdd}
Vip1   ip1    0 {$ip1*vdd}
Vpre   preset 0 0

* pulses through a copy of the detector's output stage, so the switch
* drivers see the edges that they see in the loop
Vup_src up_src 0 pulse({vdd} 0 $pulse_start 15p 15p 20p $period)
Vdn_src dn_src 0 pulse({vdd} 0 $pulse_start 15p 15p 20p $period)
Rup    up_src up_in {100*rscale}
Rdn    dn_src dn_in {100*rscale}
Vdrive drive  0 {vdd}
Nup_p  up up_in drive drive pmos_lvt l=20n nfin=7
Nup_n  up up_in 0     0     nmos_lvt l=20n nfin=8
Ndn_p  dn dn_in drive drive pmos_lvt l=20n nfin=8
Ndn_n  dn dn_in 0     0     nmos_lvt l=20n nfin=8
Cw_up  up     0 {0.5f*wire*cscale}
Cw_dn  dn     0 {0.5f*wire*cscale}

Xbias  en ip0 ip1 ibias vdd 0 dll_bias
Xcp    up dn vctrl ibias preset vdd 0 dll_cp
Cw_ibias ibias 0 {0.5f*wire*cscale}
Cloop  vctrl  0 {140f*cscale}
Cw_vctrl vctrl 0 {2f*wire*cscale}

.ic v(vctrl)={0.$level*vdd}
.tran 1p $t_pulse_stop 0 1p
.meas tran supply  avg i(Vdd) from={$pulse_start+$judge_from*$period} to={$pulse_start+$judge_to*$period}
.control
set wr_singlescale
set wr_vecnames
run
wrdata pump_pulse_s${setting}_v$level.txt v(vctrl)
quit
.endc
.end
DECK
done
done

cat > "$dir/pump_preset.sp" <<DECK
* dll_cp preset from an empty 170 fF vctrl
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd    vdd    0 {vdd}
Ven    en     0 {vdd}
Vpre   preset_src 0 pwl(0 0 $t_preset 0 {$t_preset+20p} {vdd})
Rpre   preset_src preset {100*rscale}

Xbias  en 0 0 ibias vdd 0 dll_bias
Xcp    0 0 vctrl ibias preset vdd 0 dll_cp
Cw_ibias ibias 0 {0.5f*wire*cscale}
Cload  vctrl  0 {170f*cscale}

.ic v(vctrl)=0
.tran 1p $t_preset_stop 0 5p
.control
set wr_singlescale
set wr_vecnames
run
wrdata pump_preset.txt v(vctrl)
quit
.endc
.end
DECK

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

cd "$dir"
simulate pump_dc
for deck in pump_pulse_s{0,1,2,3}_v{30,50,70} pump_preset; do
    simulate $deck $deck.txt
done

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# steady currents and the model's table
"$kpmeas" pump --up pump_up_s0.txt,pump_up_s1.txt,pump_up_s2.txt,pump_up_s3.txt \
    --dn pump_dn_s0.txt,pump_dn_s1.txt,pump_dn_s2.txt,pump_dn_s3.txt \
    --vdd "$vdd" --lock 0.3,0.7 --control 0.2,0.8 --table pump.tsv

# drift with up and dn pulsing together, against Icp at vdd/2
judge_start=$(awk -v s=$pulse_start -v t=$period -v n=$judge_from 'BEGIN { printf "%.6e", s + n * t - 5e-12 }')
judge_stop=$(awk -v s=$pulse_start -v t=$period -v n=$judge_to 'BEGIN { printf "%.6e", s + n * t - 5e-12 }')
cloop=$(awk -v c=$SIGNOFF_CSCALE 'BEGIN { printf "%.4e", 140e-15 * c }')
for setting in 0 1 2 3; do
    "$kpmeas" pulsed --waves pump_pulse_s${setting}_v30.txt,pump_pulse_s${setting}_v50.txt,pump_pulse_s${setting}_v70.txt \
        --levels 0.3,0.5,0.7 --vdd "$vdd" --from "$judge_start" --to "$judge_stop" \
        --cycles $((judge_to - judge_from)) --cloop "$cloop" --period $period --pump pump.tsv --setting $setting
    "$kpmeas" supply --log pump_pulse_s${setting}_v50.log --measure supply --name supply_s${setting}_ua --unit ua
done

# preset
"$kpmeas" preset --waves pump_preset.txt --vdd "$vdd" --from $t_preset --level 0.95 \
    --at "$(awk -v p=$t_preset 'BEGIN { printf "%.6e", p + 5e-9 }')"
echo "source: schematic, corner $SIGNOFF_CORNER"
