# Delay line at the corner crossings

## 1. Cause

The line bench was run at the five crossings of `make crossings` (at afd0a83, schematic). Range and band overlap hold with margin at every one (lowest input 0.84 to 2.36 GHz, highest 4.76 to 7.51 GHz, overlap at least 43.1 %), and the vctrl drift from 0 to 100 °C leaves at least 27.2 mV of the gap between the lock and loss windows. One planned budget misses.

The worst tap spacing error at lock, without mismatch, is 0.76 ps at ff with 0.735 V and 100 °C (fast_hot_high), 0.55 ps at ss with rscale and cscale 0.8 (ss_low_passives) and 0.81 ps at ff with rscale and cscale 1.2 (ff_high_passives), against the 0.5 ps of systematic error in the wrap budget. Each is a wrap spacing (spacings 0 and 4, −0.76 and −0.74 ps, −0.55 and −0.52 ps, −0.81 and −0.81 ps), and the line bench gives 0.98 ps at ss and 1.09 ps at ff already. This is the systematic part of the listed tap_spacing miss (design note "Delay line: wrap spacing and its spread"), and the crossings lie inside the range of the sign-off corners.

At ff_high_passives pump setting 3 holds beta in band 0 at 0.0511 to 0.186 over the lock window, just above the 0.05 floor. The pump current comes from a resistor and the loop capacitor scales with the passives, so Icp/Cloop falls by about half from ff to ff_high_passives (setting 3 from 110 µA to 79.5 µA, and the capacitor 1.5 times larger). Band 0 runs from 4.09 to 7.51 GHz there, so no input from 2.5 to 4.0 GHz locks in it, but the band search passes through it at every start.

## 2. Fix

Not made. The wrap spacing stays with the tap_spacing row and its own note. A pump current that follows the loop capacitor's spread would lift band 0's beta at ff_high_passives clear of the floor, and would mend the pump's match miss at ss_low_passives with it (design note "Pump at the corner crossings").
