# Listed miss hid new logic failures

## Cause

The logic bench printed one failure count for every case. Its listed miss loss_of_lock kept that count at 1, so the logic_bench row stood in the pending list, and a second, new failure would have raised the count to 2 with the row still pending and CI still passing.

## Fix

The listed misses are read from one list, bench/logic/listed_misses, each with its reason and the key of its row in the pending list. The bench counts a listed miss apart, in listed_misses, and failures counts every other failed case and every case that could not run. With loss_of_lock listed, failures is 0, so the logic_bench row is met and any new failure fails CI. The bench stops before any case runs when the list names a case that does not exist or a pending row that is missing. A listed miss that starts to pass is printed as passed, counted in listed_misses_passed and named as out of date, without failing the bench.
