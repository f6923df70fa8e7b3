# Frequency word past the step limit

## Cause

The register took any 16-bit frequency word, up to 32 codes an update, while the lane walks at most two codes an update. The rest of each update's word piled up in the accumulator until it saturated at ±512 codes, and when the word returned to zero the lane went on stepping at the limit until the pile was spent. In the logic bench's freq_word_limit case on the previous logic, a word of three codes read back as written (0x0C00), the lane advanced 512 codes in 256 updates, and it advanced another 346 codes in the 256 updates after the word had been set to zero.

A word at two codes an update also left no room under the step limit for a phase change or a trim step, so a phase write was never paid while the word held.

## Fix

The register block stores the word within ±1024, one code an update (about 977 ppm, twice what tracking at 500 ppm needs), and the register reads back that applied value. A phase change is then paid at one code an update or more, and nothing is left in the accumulator beyond the phase change itself. The freq_word_limit case now reads 0x0400 and 0xFC00 for words of +3 and -3 codes, the lane advances 256 codes in 256 updates, and it stops within the crossing's few updates once the word returns to zero.
