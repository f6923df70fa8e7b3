# Window sweep time points printed twice

The first run of the window bench with its 2 mV ramp at typical failed in kpmeas with "time 2.3000000000e-08 does not increase". The sweep's waveform held 31 rows whose time repeated the row before, in three runs of nine or ten rows at the clock edges at 23.0, 24.25 and 25.5 ns, where vctrl has left the low ramp and sits below the lock_low threshold. ngspice completed the run without a warning, and the 1 mV sweep had no repeated rows.

Cause: at these edges ngspice took runs of steps under 1e-18 s. With `numdgt=10` from the run's .spiceinit, wrdata prints times to 1e-18 s at 23 ns, so several time points were written with the same time. kpmeas rightly refuses a time that does not increase.

Fix: the sweep deck sets `numdgt=15` in its control section before it writes the waveform, so every time point keeps its own time. The rerun at typical wrote 46,746 time points with none repeated, and its trip points were 0.3 mV below those of the 1 mV sweep, inside the 1 mV resolution of the 2 mV step. The runs at ss and ff with the fix gave the same 0.3 mV difference.
