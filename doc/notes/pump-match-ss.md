# Pump match at the slow corner

## Cause

At ss (0.665 V, 100 °C) the pump missed the 5 % up/dn match over the control window at settings 1 to 3 (5.6, 6.8 and 8.2 %), while it held 2.2 % or better over the lock window. The ends of the window are only 133 mV from the rails. With vctrl at 0.8 of vdd, setting 3 and up on, the pmos stack had 106 mV from vdd to the cascode drain (83 mV across the source and 23 mV across the cascode) and its switch dropped 27 mV. With vctrl at 0.2 of vdd the sink stack had 111 mV and its switch 22 mV. So the dn current fell 7.4 % below its mid-window value at the low end and the up current 8 % at the high end. The up-source bias was a fixed copy that matches the two sources at one drain voltage only, and the two sources leave saturation at opposite ends, so no sizing of the copy could hold them together.

## Attempts

The table lists what was run on the pump bench at ss before the fix. Match is the worst over the control window at setting 3.

| Change | Match at setting 3 | Side effect |
|---|---|---|
| lvt instead of rvt for the lower device of every stack | 9.4 % | mid-window match moved by 2 % |
| every stack and copy at twice the fins | 7.0 % | none measured |
| three times the fins, switches and drivers three times | 4.7 % | pulse offset at setting 0 went from −0.9 to −7.8 ps |
| three times the fins alone | 6.7 % | pulse offset at setting 3 went from +0.4 to +2.2 ps |
| gate of the nmos copy's cascode on vctrl, so the copy droops with dn | 10 to 14 % | the copy's own slope over the window was larger than the droop |
| replica servo with a five-transistor amplifier on a trim device, 400 fF at its output | 0.8 % | after a start from zero or a preset the servo slewed for 40 ns or more |

Larger devices lower the stack's saturation voltage only a little, and they load the switching nodes, which moves the pulse offset far more than the match gains. The amplifier servo met the match, but its output current is a small copy of the pump current, so it recovered too slowly for the loop bench's start from zero and for a preset at every band step.

## Fix

A quarter-size replica of the pump path (source, cascode, both switches held on, cascode, sink) is tied to vctrl through 1 MΩ. The up-source copy now carries three quarters of its current, and an nmos pair sinks the rest from the middle node of the pmos diode. The pair compares the replica node with vctrl and steers its tail, which is half of a quarter of the pump current, so the bias can move at most a quarter either way. Hand runs at tt, ss and ff (settings 0 and 3) show the servo settling within about 5 ns after a vctrl step, a start from zero or a preset.

A first version drove the replica's gates through a 50 kΩ and 20 fF filter, which had been needed with the amplifier servo to keep the pump's switching kicks on vbp out of vctrl. With the steering pair the filter made no difference to the pulsed drift (0.05 fC a cycle at setting 3 with it, 0.04 fC without), and it slowed the start from zero to about 15 ns, so it was removed.

The table gives the pump bench at ss with the old and the new bias.

| Setting | Control window, before | Control window, after | Lock window, after | Flatness, after (up, dn) |
|---|---|---|---|---|
| 0 | 4.60 % | 0.84 % | 0.19 % | 3.5 %, 3.8 % |
| 1 | 5.58 % | 1.18 % | 0.09 % | 4.4 %, 4.8 % |
| 2 | 6.83 % | 1.90 % | 0.05 % | 5.3 %, 6.1 % |
| 3 | 8.23 % | 2.98 % | 0.10 % | 6.3 %, 7.4 % |

Near 0.8 of vdd at ss the pair runs short of gain, and the replica node sits up to 17 mV from vctrl, which is most of what remains at setting 3. The current through the 1 MΩ is then 17 nA, about 0.1 ps of static error at setting 3. The pump has 37 transistors, against the 30 that it was given. In the loop's lock run of about 900 transistors that costs about 1 % more CPU.

Note that a start from zero (the loop bench's uic start) now lifts vctrl by about 16 mV at ss and 31 mV at tt in the first nanosecond, against 8 and 14 mV with the old bias. Its path was not traced. The wide pair device whose gate is on vctrl is the likely one.

The pulse offset at setting 0 is unchanged by this fix (−2.4 ps at tt, −1.1 ps at ss and −2.8 ps at ff in the middle of the window). Its cause is the switches' fixed charge, as in the design note "Pulse drift from the steering switches".
