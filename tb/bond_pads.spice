* An 80 um square opening on metal5 with the stack down to metal2 under it: 6400 um2 at
* 17.5 aF/um2 and 320 um of edge at 38 aF/um from the kit's extraction rules give 124 fF, and
* the lead from the pad ring to the block about 25 fF more.
.subckt bond_pad pad vss
cpad pad vss 150f
.ends bond_pad
