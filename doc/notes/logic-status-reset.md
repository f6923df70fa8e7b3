# Logic: DLL status reset value

## Cause

The first run of the top's register bench read DLL_STATUS as 0x00003008 just after reset, against 0x00000008 expected. The DLL controller reset its pump output to 0, but on its first clock the pump output follows band 0's setting from pump_by_band, which is 3 at reset. The status transfer had also been given a reset value with the pump field at 0, so the register read one value in reset and another a few cycles later.

## Fix

The controller now resets its pump output to band 0's reset setting, and the status reset value is written once in the package (DLL_STATUS_RESET) with the pump field at 3. The status transfer carries the register's own layout, so its reset is that constant.
