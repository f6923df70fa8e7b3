# Trim step on a two-code update

## Cause

The lane controller added the trim step to the final code of shifter 2 or 3 in the same update as the step dP, so a trim step of +1 in an update with dP = +2 moved that shifter by three codes, outside the step limit of two. Such updates were common, because the register accepted any frequency word and a word of two codes an update holds dP at the limit. The lane bench had not caught it, because its update checker judged dP and the trim step apart and never their sum, and its trim_with_rotation case ran a word of 2,047 with trim steps in both directions.

## Fix

A trim step in the direction of a step at the limit is now dropped in that update, and a trim step against the step goes through. The votes of the period are cleared all the same, so the next period decides again. With the frequency word limited to one code an update (design note "Frequency word past the step limit"), dP reaches two codes only while a phase change is being paid.

The lane bench now checks every shifter's move in every update against the step limit. Its cases trim_at_step_limit and phase_write_at_limit run the step at two codes with trim asked both ways, and trim_with_rotation runs at the word's limit of one code. Against the previous controller, trim_at_step_limit, phase_write_at_limit and the random case fail with shifter 2 moving three codes in one update, and the logic bench's word_limit_phase_and_trim reads a largest move of 3 codes. All of them pass on the current controller.
