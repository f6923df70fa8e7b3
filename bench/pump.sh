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
#
# Tables (SIGNOFF_TABLES=1): the DC sweep up to vdd, and pump.tsv runs from
# 0.2 to 0.99 of vdd, since the model starts the loop from the preset. The up
# current reads slightly negative at vdd itself, which the model refuses, so
# that point stays out and the model holds the 0.99 point above it. Two runs
# of dn pulses alone at setting 3, 20 and 50 ps flat tops from vdd,
# into the dll level's loop capacitor, wire and both replicas, give the load
# that the pump's pulses see on vctrl: its DC current times the 30 ps between
# the widths over the difference of their steps, at the same vctrl. The load
# beyond the loop capacitor goes to load.tsv. The pulse and preset runs are
# left out.

period=312.5e-12
pulse_start=100e-12
judge_from=4
judge_to=16
t_pulse_stop=$(awk -v t=$period -v s=$pulse_start -v n=$judge_to 'BEGIN { printf "%.6e", s + n * t + 20e-12 }')
t_preset=200e-12
t_preset_stop=8e-9
tables=${SIGNOFF_TABLES:-0}
load_widths="20 50"
sweep_top=0.9
table_top=0.8
if [ "$tables" = 1 ]; then
    sweep_top=1.0
    table_top=0.99
fi

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

pump_dc_deck "$dir/pump_dc.sp" 0.1 $sweep_top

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

for width in $load_widths; do
    cat > "$dir/pump_load_w$width.sp" <<DECK
* dll_bias and dll_cp, dn pulses of $width ps alone at setting 3 into the dll level's vctrl load
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd    vdd    0 {vdd}
Ven    en     0 {vdd}
Vip0   ip0    0 {vdd}
Vip1   ip1    0 {vdd}
Vpre   preset 0 0

* pulses through a copy of the detector's output stage
Vup_src up_src 0 {vdd}
Vdn_src dn_src 0 pulse({vdd} 0 $pulse_start 15p 15p ${width}p $period)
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

* the rest of vctrl in the dll level
Xreplica  vctrl vbn  vbp  en vdd 0 dll_replica
Xreplica0 vctrl vbn0 vbp0 en vdd 0 dll_replica
Cloop    vctrl 0 {100f*cscale}
Cw_vctrl vctrl 0 {2f*wire*cscale}
Cw_vbn   vbn   0 {2f*wire*cscale}
Cw_vbp   vbp   0 {2f*wire*cscale}
Cw_vbn0  vbn0  0 {2f*wire*cscale}
Cw_vbp0  vbp0  0 {2f*wire*cscale}

.ic v(vctrl)={vdd}
.tran 1p $t_pulse_stop 0 1p
$(for n in $(seq 0 $judge_to); do
    printf '.meas tran v_%02d find v(vctrl) at={%s+%d*%s-5p}\n' $n $pulse_start $n $period
done)
.end
DECK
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
if [ "$tables" = 1 ]; then
    for width in $load_widths; do
        simulate pump_load_w$width
    done
else
    for deck in pump_pulse_s{0,1,2,3}_v{30,50,70} pump_preset; do
        simulate $deck $deck.txt
    done
fi

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# steady currents and the model's table
"$kpmeas" pump --up pump_up_s0.txt,pump_up_s1.txt,pump_up_s2.txt,pump_up_s3.txt \
    --dn pump_dn_s0.txt,pump_dn_s1.txt,pump_dn_s2.txt,pump_dn_s3.txt \
    --vdd "$vdd" --lock 0.3,0.7 --control 0.2,0.8 --table pump.tsv --table-window 0.2,$table_top

# Tables: the load on vctrl from dn steps of two widths at setting 3,
# beyond the dll level's loop capacitor
if [ "$tables" = 1 ]; then
    load_cloop=$(awk -v c=$SIGNOFF_CSCALE 'BEGIN { printf "%.4e", 100e-15 * c }')
    load_logs=$(printf 'pump_load_w%s.log\n' $load_widths | paste -sd ,)
    "$kpmeas" load --sweep pump_dn_s3.txt --logs "$load_logs" --widths "${load_widths// /,}" --cycles $judge_to \
        --vdd "$vdd" --cloop "$load_cloop" --table load.tsv
    echo "source: schematic, corner $SIGNOFF_CORNER"
    exit 0
fi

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
