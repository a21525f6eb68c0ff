* the least G that the common-mode loop holds at each R code (code_r 0 to
* 3), under 20% overshoot with no load and with 1 pF at tt, slow and fast
* and at the crossings ss at -40 C and ff at 85 C and 1.08 V, which sets
* every floor, and the C code of the code table for that R at which it was
* found (C 0 at code_r 1, which the code table does not use)
compose floor_g values 4 6 10 16
compose floor_c values 0 0 2 3
