magic
tech sky130A
magscale 1 2
timestamp 1798084268
<< nmoslvt >>
rect 51 222 451 1022
<< ndiff >>
rect 51 1068 451 1080
rect 51 1034 63 1068
rect 439 1034 451 1068
rect 51 1022 451 1034
rect 51 210 451 222
rect 51 176 63 210
rect 439 176 451 210
rect 51 164 451 176
<< ndiffc >>
rect 63 1034 439 1068
rect 63 176 439 210
<< psubdiff >>
rect 27 86 525 110
rect 27 52 60 86
rect 492 52 525 86
rect 27 28 525 52
<< psubdiffcont >>
rect 60 52 492 86
<< poly >>
rect 25 222 51 1022
rect 451 975 533 1022
rect 451 269 489 975
rect 523 269 533 975
rect 451 222 533 269
<< polycont >>
rect 489 269 523 975
<< locali >>
rect 47 1034 63 1068
rect 439 1034 455 1068
rect 489 975 523 1022
rect 489 222 523 269
rect 47 176 63 210
rect 439 176 455 210
rect 17 52 60 86
rect 492 52 535 86
<< viali >>
rect 63 1034 437 1068
rect 489 269 523 975
rect 63 176 437 210
rect 60 52 492 86
<< metal1 >>
rect 14 1086 449 1092
rect 14 1068 112 1086
rect 164 1068 449 1086
rect 14 1034 63 1068
rect 437 1034 449 1068
rect 14 1028 449 1034
rect 477 975 535 1012
rect 477 648 489 975
rect 523 648 535 975
rect 477 596 480 648
rect 532 596 535 648
rect 477 269 489 596
rect 523 269 535 596
rect 477 232 535 269
rect 14 210 449 216
rect 14 158 20 210
rect 437 176 449 210
rect 72 158 449 176
rect 14 152 449 158
rect 14 95 538 98
rect 14 86 204 95
rect 256 86 538 95
rect 14 52 60 86
rect 492 52 538 86
rect 14 43 204 52
rect 256 43 538 52
rect 14 40 538 43
<< via1 >>
rect 112 1068 164 1086
rect 112 1034 164 1068
rect 480 596 489 648
rect 489 596 523 648
rect 523 596 532 648
rect 20 176 63 210
rect 63 176 72 210
rect 20 158 72 176
rect 204 86 256 95
rect 204 52 256 86
rect 204 43 256 52
<< metal2 >>
rect 110 1086 166 1092
rect 110 1034 112 1086
rect 164 1034 166 1086
rect 110 1028 166 1034
rect 478 648 534 654
rect 478 596 480 648
rect 532 596 534 648
rect 478 590 534 596
rect 18 210 74 216
rect 18 158 20 210
rect 72 158 74 210
rect 18 152 74 158
rect 202 95 258 102
rect 202 43 204 95
rect 256 43 258 95
rect 202 36 258 43
<< labels >>
rlabel metal2 110 1028 166 1092 0 D
port 1 nsew
rlabel metal2 478 590 534 654 0 G
port 2 nsew
rlabel metal2 18 152 74 216 0 S
port 3 nsew
rlabel metal2 202 36 258 102 0 B
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 552 1108
string generator scripts/draw_ea_cells.tcl, generated; edit the script, not the cell
<< end >>
