# Replica bias: headroom at the fast end

## Cause

The first replica sank the vctrl input current straight from the diode that sets vbp, with a degeneration resistor for linearity. At the fast end vbp fell to about 0.2 V, the input device ran out of drain voltage, and the current flattened above 0.45 V of vctrl, so the line gain at the fast end of the window fell close to zero. Moving the input to a separate low-overdrive pmos mirror that feeds the nmos diode then ran the pmos mirror into triode, because vbn sat near 0.5 V with lvt starving devices.

## Fix

The starving devices and both diodes are slvt, which takes about 0.1 V off each gate voltage at the same current, and the input mirror runs at a low current density. The input device has no resistor. Its current rises faster than linearly over the window, which offsets the 1/I law of the stage delay, and the gain across a band stays within about 2.5:1 instead of more than 5:1.
