magic
tech sky130A
magscale 1 2
timestamp 1798084268
<< nmoslvt >>
rect 67 222 267 1022
<< ndiff >>
rect 67 1068 267 1080
rect 67 1034 79 1068
rect 255 1034 267 1068
rect 67 1022 267 1034
rect 67 210 267 222
rect 67 176 79 210
rect 255 176 267 210
rect 67 164 267 176
<< ndiffc >>
rect 79 1034 255 1068
rect 79 176 255 210
<< psubdiff >>
rect 27 86 341 110
rect 27 52 60 86
rect 308 52 341 86
rect 27 28 341 52
<< psubdiffcont >>
rect 60 52 308 86
<< poly >>
rect 41 222 67 1022
rect 267 975 349 1022
rect 267 269 305 975
rect 339 269 349 975
rect 267 222 349 269
<< polycont >>
rect 305 269 339 975
<< locali >>
rect 63 1034 79 1068
rect 255 1034 271 1068
rect 305 975 339 1022
rect 305 222 339 269
rect 63 176 79 210
rect 255 176 271 210
rect 17 52 60 86
rect 308 52 351 86
<< viali >>
rect 79 1034 253 1068
rect 305 269 339 975
rect 79 176 253 210
rect 60 52 308 86
<< metal1 >>
rect 14 1086 265 1092
rect 14 1068 112 1086
rect 164 1068 265 1086
rect 14 1034 79 1068
rect 253 1034 265 1068
rect 14 1028 265 1034
rect 293 975 351 1012
rect 293 648 305 975
rect 339 648 351 975
rect 293 596 296 648
rect 348 596 351 648
rect 293 269 305 596
rect 339 269 351 596
rect 293 232 351 269
rect 14 210 265 216
rect 14 158 20 210
rect 72 176 79 210
rect 253 176 265 210
rect 72 158 265 176
rect 14 152 265 158
rect 14 95 354 98
rect 14 86 204 95
rect 256 86 354 95
rect 14 52 60 86
rect 308 52 354 86
rect 14 43 204 52
rect 256 43 354 52
rect 14 40 354 43
<< via1 >>
rect 112 1068 164 1086
rect 112 1034 164 1068
rect 296 596 305 648
rect 305 596 339 648
rect 339 596 348 648
rect 20 158 72 210
rect 204 86 256 95
rect 204 52 256 86
rect 204 43 256 52
<< metal2 >>
rect 110 1086 166 1092
rect 110 1034 112 1086
rect 164 1034 166 1086
rect 110 1028 166 1034
rect 294 648 350 654
rect 294 596 296 648
rect 348 596 350 648
rect 294 590 350 596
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
rlabel metal2 294 590 350 654 0 G
port 2 nsew
rlabel metal2 18 152 74 216 0 S
port 3 nsew
rlabel metal2 202 36 258 102 0 B
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 368 1108
string generator scripts/draw_ea_cells.tcl, generated; edit the script, not the cell
<< end >>
