# Early flop read a late line_out as early

The first early flop was a sense amplifier that compared line_out with a vdd/2 reference on the rising edge of in_n, like the tap 2 and tap 6 flops. At tt it read 1 with line_out 10 ps after in_n, at both 4.0 and 3.2 GHz. The amplifier keeps integrating its input for 10 to 20 ps after the tail opens, and a line_out edge that arrives in that time still wins the decision. The tap flops have a quarter period on either side and only lose that much hold margin, but the early decision has to resolve 10 ps.

The reference input of the early flop now takes in_n itself. Both inputs are then rising edges of similar slope, and their difference during the integration has the sign of their time difference wherever the integration falls. After the change the sampler bench reads early correctly at ±10 ps at tt, ss and ff, and a separate tt run at 4.0 GHz resolved ±2 ps. The extra gate on in_n is balanced at the level by the sampler copy on the complementary nets.
