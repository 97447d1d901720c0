# Via stacks and contacts in the drawn blocks

These are the DRC failures met while drawing the first blocks, all on the kit's KLayout deck and on Magic's full rules, and each fixed in layout/common.tcl or the block script.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| via2.4a, via2.5, m3.4 | antenna switch gate straps | via stacks drawn 0.32 um square, too small for the metal2 and metal3 enclosure of via2 | stacks of 0.5 um |
| met2.3b, m2.3ab | antenna switch | the 4.6 um wide source and drain bands are wide metal and need 0.28 um to the stack landing between them | band split raised from 0.8 to 1.2 um |
| met3.6, m3.6 | comparator stacks | a lone 0.4 um square of metal3 in a stack is under the 0.24 um2 minimum area | stacks of 0.5 um |
| via.5a, m2.5 | comparator one-finger devices | a 0.26 um square via1 on a 0.23 um source or drain strip lacks the 0.085 um enclosure on two adjacent sides | via1 boxes of 0.26 by 0.32 um, long along the strip |
| met1.4, met1.5, m1.4, m1.5 | comparator guard ring ties | contacts along the ring with no metal1 strip over them | a metal1 strip over every ring tie |
| met4.2, met4.4a | comparator shield ties | the vdd tie at the row end was a lone via landing, and the row end sat 0.25 um from the first device column | vdd tied by its own drops only, row end moved out |

Magic stays at its prompt after an error in a script, so `make layout` runs it with its input from /dev/null and removes the old GDS first. A broken script then fails the target instead of hanging it.
