# Controller clock stopped with the bias

## Cause

The first loop bench run with the DLL controller in the lock run (tt, rtl/dll_ctrl.sv through d_cosim) never armed. The controller's clock, div2, never toggled in 180 input cycles. The divider was clocked from a buffer on line_in, the output of stage 0, and stage 0 runs from its own replica, which bias_en switches off. bias_en is 0 out of reset and only the controller sets it, so the controller waited for a clock that waited for the controller. The bench had driven bias_en from a source before, which hid the loop.

## Fix

The divider first took its clock from a buffer on in_p, the input buffer's output ahead of stage 0. A second buffer on in_n, to keep the input pair balanced, made the line bench's band runs and the loop's lock run at ff abort on ck_p with "timestep too small", and without it the unequal pair raised the tap spacing and the static phase error (design note "Tap spacing after the divider's clock moved"). The divider now has its own small receiver, dll_clkrx, on the macro's input pins ck_p and ck_n, with equal gate loads on both, so in_p and in_n carry stage 0 alone as they did before. line_in keeps a spare buffer in the tap slot that the divider's buffer first filled, so every stage output carries the same load as before. The controller runs whenever the input clock runs, whatever the bias.
