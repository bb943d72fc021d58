magic
tech sky130A
magscale 1 2
timestamp 1798129023
<< nwell >>
rect 0 0 644 524
<< pmoslvt >>
rect 134 230 534 430
<< pdiff >>
rect 134 476 534 488
rect 134 442 146 476
rect 522 442 534 476
rect 134 430 534 442
rect 134 218 534 230
rect 134 184 146 218
rect 522 184 534 218
rect 134 172 534 184
<< pdiffc >>
rect 146 442 522 476
rect 146 184 522 218
<< nsubdiff >>
rect 36 94 608 118
rect 36 60 60 94
rect 584 60 608 94
rect 36 36 608 60
<< nsubdiffcont >>
rect 60 60 584 94
<< poly >>
rect 108 230 134 430
rect 534 383 625 430
rect 534 277 581 383
rect 615 277 625 383
rect 534 230 625 277
<< polycont >>
rect 581 277 615 383
<< locali >>
rect 130 442 146 476
rect 522 442 538 476
rect 581 383 615 430
rect 581 230 615 277
rect 130 184 146 218
rect 522 184 538 218
rect 17 60 60 94
rect 584 60 627 94
<< viali >>
rect 146 442 520 476
rect 581 277 615 383
rect 146 184 520 218
rect 60 60 584 94
<< metal1 >>
rect 14 494 532 500
rect 14 442 112 494
rect 164 476 532 494
rect 520 442 532 476
rect 14 436 532 442
rect 569 383 627 420
rect 569 356 581 383
rect 615 356 627 383
rect 569 304 572 356
rect 624 304 627 356
rect 569 277 581 304
rect 615 277 627 304
rect 569 240 627 277
rect 14 218 532 224
rect 14 166 20 218
rect 72 184 146 218
rect 520 184 532 218
rect 72 166 532 184
rect 14 160 532 166
rect 14 103 630 106
rect 14 94 204 103
rect 256 94 630 103
rect 14 60 60 94
rect 584 60 630 94
rect 14 51 204 60
rect 256 51 630 60
rect 14 48 630 51
<< via1 >>
rect 112 476 164 494
rect 112 442 146 476
rect 146 442 164 476
rect 572 304 581 356
rect 581 304 615 356
rect 615 304 624 356
rect 20 166 72 218
rect 204 94 256 103
rect 204 60 256 94
rect 204 51 256 60
<< metal2 >>
rect 110 494 166 500
rect 110 442 112 494
rect 164 442 166 494
rect 110 436 166 442
rect 570 356 626 362
rect 570 304 572 356
rect 624 304 626 356
rect 570 298 626 304
rect 18 218 74 224
rect 18 166 20 218
rect 72 166 74 218
rect 18 160 74 166
rect 202 103 258 110
rect 202 51 204 103
rect 256 51 258 103
rect 202 44 258 51
<< labels >>
rlabel metal2 110 436 166 500 0 D
port 1 nsew
rlabel metal2 570 298 626 362 0 G
port 2 nsew
rlabel metal2 18 160 74 224 0 S
port 3 nsew
rlabel metal2 202 44 258 110 0 B
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 644 524
string generator scripts/draw_ea_cells.tcl, generated; edit the script, not the cell
<< end >>
