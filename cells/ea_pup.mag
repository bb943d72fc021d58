magic
tech sky130A
magscale 1 2
timestamp 1798084268
<< nwell >>
rect 0 0 368 524
<< pmoslvt >>
rect 82 230 166 430
<< pdiff >>
rect 82 476 166 488
rect 82 442 94 476
rect 154 442 166 476
rect 82 430 166 442
rect 82 218 166 230
rect 82 184 94 218
rect 154 184 166 218
rect 82 172 166 184
<< pdiffc >>
rect 94 442 154 476
rect 94 184 154 218
<< nsubdiff >>
rect 36 94 332 118
rect 36 60 60 94
rect 308 60 332 94
rect 36 36 332 60
<< nsubdiffcont >>
rect 60 60 308 94
<< poly >>
rect 56 230 82 430
rect 166 383 257 430
rect 166 277 213 383
rect 247 277 257 383
rect 166 230 257 277
<< polycont >>
rect 213 277 247 383
<< locali >>
rect 78 442 94 476
rect 154 442 170 476
rect 213 383 247 430
rect 213 230 247 277
rect 78 184 94 218
rect 154 184 170 218
rect 17 60 60 94
rect 308 60 351 94
<< viali >>
rect 94 442 152 476
rect 213 277 247 383
rect 94 184 152 218
rect 60 60 308 94
<< metal1 >>
rect 14 494 164 500
rect 14 476 112 494
rect 14 442 94 476
rect 14 436 164 442
rect 201 383 259 420
rect 201 356 213 383
rect 247 356 259 383
rect 201 304 204 356
rect 256 304 259 356
rect 201 277 213 304
rect 247 277 259 304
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
rect 112 476 164 494
rect 112 442 152 476
rect 152 442 164 476
rect 204 304 213 356
rect 213 304 247 356
rect 247 304 256 356
rect 20 166 72 218
rect 296 94 348 103
rect 296 60 308 94
rect 308 60 348 94
rect 296 51 348 60
<< metal2 >>
rect 110 494 166 500
rect 110 442 112 494
rect 164 442 166 494
rect 110 436 166 442
rect 202 356 258 362
rect 202 304 204 356
rect 256 304 258 356
rect 202 298 258 304
rect 18 218 74 224
rect 18 166 20 218
rect 72 166 74 218
rect 18 160 74 166
rect 294 103 350 110
rect 294 51 296 103
rect 348 51 350 103
rect 294 44 350 51
<< labels >>
rlabel metal2 110 436 166 500 0 D
port 1 nsew
rlabel metal2 202 298 258 362 0 G
port 2 nsew
rlabel metal2 18 160 74 224 0 S
port 3 nsew
rlabel metal2 294 44 350 110 0 B
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 368 524
string generator scripts/draw_ea_cells.tcl, generated; edit the script, not the cell
<< end >>
