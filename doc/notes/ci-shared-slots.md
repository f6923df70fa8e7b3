# Sign-off run with one ngspice slot

## Cause

With every bench job started at once and only the loop bench at the normal priority, CI's sign-off run held a load average of about 30 on 8 cores for its first half, which raised each run's CPU by up to a quarter, and the run took 47 minutes in a fresh clone. Every ngspice run now takes one of as many shared slots as there are cores (bench/simulate.sh). The first sign-off run with the slots ran one ngspice at a time: 58 runs waited in the queue with seven slots free. signoff sets OMP_NUM_THREADS=1 in every bench's environment, and GNU nproc returns that number, so each bench counted a single slot. Hand runs through bench/run.sh do not set the variable, so they had run with eight slots throughout.

## Fix

The slot count is `nproc --all`, which counts every online core whatever OMP_NUM_THREADS says. The run was stopped after 6 minutes and started again on a fresh clone.

A study of Newton tolerances wrote its run folders under names that hold the setting, commas included, and every loop run with a relaxed setting failed at once with "fatal error in ngspice": the d_cosim model line of the lock run does not take a path with a comma. bench/run.sh now turns commas in its settings into underscores in the folder's name.
