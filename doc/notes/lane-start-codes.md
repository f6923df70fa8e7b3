# Lane that never starts in framed mode

## Cause

The first framed run of the rotator bench (bench/rotator_frame.sh at tt, 3.2 GHz) started the lane unpowered with every low, as the register block leaves it after reset. Its .meas of the controller's first clock found no falling q2, and the waves showed why. The code registers have no reset and powered up on one code in all four shifters, so s_0 to s_3 rose and fell together. While rst_n was low the interleaver's forced selects passed them, and out0 and out1 toggled. Once rst_n rose, the select flops sampled coincident edges and out0 to out3 stayed near 0.05 V. out0 clocks the frame count, so the count stayed at zero, the registers never loaded the controller's codes, and the lane stayed stuck. Nothing in the lane or the logic leaves that state, and in silicon any power-up state with two shifters on close codes risks it.

## Fix

The lane controller holds every high in reset and up to its first clock edge (rtl/lane_ctrl.sv). While rst_n is low the forced selects keep out1 to out3 running, so every register loads the controller's reset codes (0, 32, 64 and 96) on each of its cycles, and at the first falling q2 every follows the register bit again. The codes first move at the second clock edge: the first framed run at ss and 4.0 GHz, with the codes moving at the first edge, took the changing bus into a register that still loaded every cycle and lost out0's and out2's next edges. Logic bench cases reset_codes, every_after_reset and first_clock_after_reset check all three. The framed runs take every from the controller through d_cosim and start from the same unpowered state.
