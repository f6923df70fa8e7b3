# ---------------------------------------------------------------------------
# pump_dc.sh           steady pump currents against vctrl, deck writer
# ---------------------------------------------------------------------------
# pump_dc_deck FILE LOW HIGH writes FILE: dll_bias and dll_cp with up or dn
# held on, vctrl swept from LOW to HIGH times vdd in steps of 0.01 vdd, for
# the four pump settings. Reads vdd, SIGNOFF_HEADER and SIGNOFF_NETLIST.

pump_dc_deck() {
    local file=$1 sweep
    sweep=$(awk -v v=$vdd -v low="$2" -v high="$3" \
        'BEGIN { printf "%.6f %.6f %.6f", low * v, high * v + 0.001 * v, 0.01 * v }')
    cat > "$file" <<DECK
* dll_bias and dll_cp, steady up and dn currents against vctrl
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd    vdd    0 {vdd}
Ven    en     0 {vdd}
Vip0   ip0    0 0
Vip1   ip1    0 0
Vup    up     0 0
Vdn    dn     0 0
Vpre   preset 0 0
Vctrl  vctrl  0 {0.5*vdd}

Xbias  en ip0 ip1 ibias vdd 0 dll_bias
Xcp    up dn vctrl ibias preset vdd 0 dll_cp
Cw_ibias ibias 0 {0.5f*wire*cscale}

.control
set wr_singlescale
set wr_vecnames
foreach setting 0 1 2 3
  if \$setting = 1 or \$setting = 3
    alter Vip0 dc=$vdd
  else
    alter Vip0 dc=0
  end
  if \$setting > 1
    alter Vip1 dc=$vdd
  else
    alter Vip1 dc=0
  end
  alter Vup dc=$vdd
  alter Vdn dc=0
  dc Vctrl $sweep
  wrdata pump_up_s{\$setting}.txt i(Vctrl)
  alter Vup dc=0
  alter Vdn dc=$vdd
  dc Vctrl $sweep
  wrdata pump_dn_s{\$setting}.txt i(Vctrl)
end
rusage all
quit
.endc
.end
DECK
}
