# Delay line at the corner crossings

## 1. Cause

The line bench was run at the four crossings of `make crossings`. Range and band overlap hold with margin at every one (lowest input 1.00 to 2.28 GHz, highest 4.83 to 7.62 GHz, overlap at least 44.2 %), and the vctrl drift from 0 to 100 °C leaves at least 26.5 mV of the gap between the lock and loss windows. Two planned budgets miss.

The worst tap spacing error at lock, without mismatch, is 0.99 ps at ff with 0.665 V and 100 °C (fast_hot_low) and 0.69 ps at ff with rscale and cscale 1.2 (ff_high_passives), against the 0.5 ps of systematic error in the wrap budget. Both are the wrap spacings (spacings 0 and 4, −0.99 and −0.97 ps, −0.69 and −0.68 ps), and the line bench gives 0.98 ps at ss and 1.09 ps at ff already. This is the systematic part of the listed tap_spacing miss (design note "Delay line: wrap spacing and its spread"), and the crossings lie inside the range of the sign-off corners.

At ff_high_passives no pump setting holds beta between 0.05 and 0.5 over band 0. Setting 3 gives 0.0495 to 0.183 across the lock window. The pump current comes from a resistor and the loop capacitor scales with the passives, so Icp/Cloop falls by about half from ff to ff_high_passives (setting 3 from 110 µA to 79.5 µA, and the capacitor 1.5 times larger). Band 0 runs from 4.15 to 7.62 GHz there, so no input from 2.5 to 4.0 GHz locks in it. The band search still passes through band 0 at every start, where settling is about 1 % slower than the plan allows.

## 2. Fix

Not made. A higher setting 3 would mend band 0 at ff_high_passives but would widen the pump's match miss at ss_low_passives, which needs less current at the same setting (design note "Pump at the corner crossings"). A pump current that follows the loop capacitor's spread would mend both and is the likely fix. The wrap spacing stays with the tap_spacing row and its own note.
