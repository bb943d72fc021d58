magic
tech sky130A
magscale 1 2
timestamp 1798085178
<< nwell >>
rect 0 0 552 1924
<< pmoslvt >>
rect 92 230 442 1830
<< pdiff >>
rect 92 1876 442 1888
rect 92 1842 104 1876
rect 430 1842 442 1876
rect 92 1830 442 1842
rect 92 218 442 230
rect 92 184 104 218
rect 430 184 442 218
rect 92 172 442 184
<< pdiffc >>
rect 104 1842 430 1876
rect 104 184 430 218
<< nsubdiff >>
rect 36 94 516 118
rect 36 60 60 94
rect 492 60 516 94
rect 36 36 516 60
<< nsubdiffcont >>
rect 60 60 492 94
<< poly >>
rect 66 230 92 1830
rect 442 1783 533 1830
rect 442 277 489 1783
rect 523 277 533 1783
rect 442 230 533 277
<< polycont >>
rect 489 277 523 1783
<< locali >>
rect 88 1842 104 1876
rect 430 1842 446 1876
rect 489 1783 523 1830
rect 489 230 523 277
rect 88 184 104 218
rect 430 184 446 218
rect 17 60 60 94
rect 492 60 535 94
<< viali >>
rect 104 1842 428 1876
rect 489 277 523 1783
rect 104 184 428 218
rect 60 60 492 94
<< metal1 >>
rect 14 1894 440 1900
rect 14 1876 112 1894
rect 164 1876 440 1894
rect 14 1842 104 1876
rect 428 1842 440 1876
rect 14 1836 440 1842
rect 477 1783 535 1820
rect 477 1056 489 1783
rect 523 1056 535 1783
rect 477 1004 480 1056
rect 532 1004 535 1056
rect 477 277 489 1004
rect 523 277 535 1004
rect 477 240 535 277
rect 14 218 440 224
rect 14 166 20 218
rect 72 184 104 218
rect 428 184 440 218
rect 72 166 440 184
rect 14 160 440 166
rect 14 103 538 106
rect 14 94 204 103
rect 256 94 538 103
rect 14 60 60 94
rect 492 60 538 94
rect 14 51 204 60
rect 256 51 538 60
rect 14 48 538 51
<< via1 >>
rect 112 1876 164 1894
rect 112 1842 164 1876
rect 480 1004 489 1056
rect 489 1004 523 1056
rect 523 1004 532 1056
rect 20 166 72 218
rect 204 94 256 103
rect 204 60 256 94
rect 204 51 256 60
<< metal2 >>
rect 110 1894 166 1900
rect 110 1842 112 1894
rect 164 1842 166 1894
rect 110 1836 166 1842
rect 478 1056 534 1062
rect 478 1004 480 1056
rect 532 1004 534 1056
rect 478 998 534 1004
rect 18 218 74 224
rect 18 166 20 218
rect 72 166 74 218
rect 18 160 74 166
rect 202 103 258 110
rect 202 51 204 103
rect 256 51 258 103
rect 202 44 258 51
<< labels >>
rlabel metal2 110 1836 166 1900 0 D
port 1 nsew
rlabel metal2 478 998 534 1062 0 G
port 2 nsew
rlabel metal2 18 160 74 224 0 S
port 3 nsew
rlabel metal2 202 44 258 110 0 B
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 552 1924
string generator scripts/draw_ea_cells.tcl, generated; edit the script, not the cell
<< end >>
