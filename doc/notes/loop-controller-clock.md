# Controller clock stopped with the bias

## Cause

The first loop bench run with the DLL controller in the lock run (tt, rtl/dll_ctrl.sv through d_cosim) never armed. The controller's clock, div2, never toggled in 180 input cycles. The divider was clocked from a buffer on line_in, the output of stage 0, and stage 0 runs from its own replica, which bias_en switches off. bias_en is 0 out of reset and only the controller sets it, so the controller waited for a clock that waited for the controller. The bench had driven bias_en from a source before, which hid the loop.

## Fix

The divider's buffer now sits on in_p, the input buffer's output ahead of stage 0. A second buffer on in_n, to keep the input pair balanced, made the line bench's band runs and the loop's lock run at ff abort on ck_p with "timestep too small" (the same band deck passed without it), so in_n carries one tap buffer less than in_p. line_in keeps a spare buffer in the tap slot that the divider's buffer filled, so every stage output carries the same load as before. The controller now runs whenever the input clock runs, whatever the bias.
