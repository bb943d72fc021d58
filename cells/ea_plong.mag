magic
tech sky130A
magscale 1 2
timestamp 1798084268
<< nwell >>
rect 0 0 368 1124
<< pmoslvt >>
rect 82 230 166 1030
<< pdiff >>
rect 82 1076 166 1088
rect 82 1042 94 1076
rect 154 1042 166 1076
rect 82 1030 166 1042
rect 82 218 166 230
rect 82 184 94 218
rect 154 184 166 218
rect 82 172 166 184
<< pdiffc >>
rect 94 1042 154 1076
rect 94 184 154 218
<< nsubdiff >>
rect 36 94 332 118
rect 36 60 60 94
rect 308 60 332 94
rect 36 36 332 60
<< nsubdiffcont >>
rect 60 60 308 94
<< poly >>
rect 56 230 82 1030
rect 166 983 257 1030
rect 166 277 213 983
rect 247 277 257 983
rect 166 230 257 277
<< polycont >>
rect 213 277 247 983
<< locali >>
rect 78 1042 94 1076
rect 154 1042 170 1076
rect 213 983 247 1030
rect 213 230 247 277
rect 78 184 94 218
rect 154 184 170 218
rect 17 60 60 94
rect 308 60 351 94
<< viali >>
rect 94 1042 152 1076
rect 213 277 247 983
rect 94 184 152 218
rect 60 60 308 94
<< metal1 >>
rect 14 1094 164 1100
rect 14 1076 112 1094
rect 14 1042 94 1076
rect 14 1036 164 1042
rect 201 983 259 1020
rect 201 656 213 983
rect 247 656 259 983
rect 201 604 204 656
rect 256 604 259 656
rect 201 277 213 604
rect 247 277 259 604
rect 201 240 259 277
rect 14 218 164 224
rect 14 166 20 218
rect 72 184 94 218
rect 152 184 164 218
rect 72 166 164 184
rect 14 160 164 166
rect 14 103 354 106
rect 14 94 296 103
rect 14 60 60 94
rect 14 51 296 60
rect 348 51 354 103
rect 14 48 354 51
<< via1 >>
rect 112 1076 164 1094
rect 112 1042 152 1076
rect 152 1042 164 1076
rect 204 604 213 656
rect 213 604 247 656
rect 247 604 256 656
rect 20 166 72 218
rect 296 94 348 103
rect 296 60 308 94
rect 308 60 348 94
rect 296 51 348 60
<< metal2 >>
rect 110 1094 166 1100
rect 110 1042 112 1094
rect 164 1042 166 1094
rect 110 1036 166 1042
rect 202 656 258 662
rect 202 604 204 656
rect 256 604 258 656
rect 202 598 258 604
rect 18 218 74 224
rect 18 166 20 218
rect 72 166 74 218
rect 18 160 74 166
rect 294 103 350 110
rect 294 51 296 103
rect 348 51 350 103
rect 294 44 350 51
<< labels >>
rlabel metal2 110 1036 166 1100 0 D
port 1 nsew
rlabel metal2 202 598 258 662 0 G
port 2 nsew
rlabel metal2 18 160 74 224 0 S
port 3 nsew
rlabel metal2 294 44 350 110 0 B
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 368 1124
string generator scripts/draw_ea_cells.tcl, generated; edit the script, not the cell
<< end >>
