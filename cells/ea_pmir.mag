magic
tech sky130A
magscale 1 2
timestamp 1798084268
<< nwell >>
rect 0 0 920 1124
<< pmoslvt >>
rect 110 230 810 1030
<< pdiff >>
rect 110 1076 810 1088
rect 110 1042 122 1076
rect 798 1042 810 1076
rect 110 1030 810 1042
rect 110 218 810 230
rect 110 184 122 218
rect 798 184 810 218
rect 110 172 810 184
<< pdiffc >>
rect 122 1042 798 1076
rect 122 184 798 218
<< nsubdiff >>
rect 36 94 884 118
rect 36 60 60 94
rect 860 60 884 94
rect 36 36 884 60
<< nsubdiffcont >>
rect 60 60 860 94
<< poly >>
rect 84 230 110 1030
rect 810 983 901 1030
rect 810 277 857 983
rect 891 277 901 983
rect 810 230 901 277
<< polycont >>
rect 857 277 891 983
<< locali >>
rect 106 1042 122 1076
rect 798 1042 814 1076
rect 857 983 891 1030
rect 857 230 891 277
rect 106 184 122 218
rect 798 184 814 218
rect 17 60 60 94
rect 860 60 903 94
<< viali >>
rect 122 1042 796 1076
rect 857 277 891 983
rect 122 184 796 218
rect 60 60 860 94
<< metal1 >>
rect 14 1094 808 1100
rect 14 1042 112 1094
rect 164 1076 808 1094
rect 796 1042 808 1076
rect 14 1036 808 1042
rect 845 983 903 1020
rect 845 656 857 983
rect 891 656 903 983
rect 845 604 848 656
rect 900 604 903 656
rect 845 277 857 604
rect 891 277 903 604
rect 845 240 903 277
rect 14 218 808 224
rect 14 166 20 218
rect 72 184 122 218
rect 796 184 808 218
rect 72 166 808 184
rect 14 160 808 166
rect 14 103 906 106
rect 14 94 204 103
rect 256 94 906 103
rect 14 60 60 94
rect 860 60 906 94
rect 14 51 204 60
rect 256 51 906 60
rect 14 48 906 51
<< via1 >>
rect 112 1076 164 1094
rect 112 1042 122 1076
rect 122 1042 164 1076
rect 848 604 857 656
rect 857 604 891 656
rect 891 604 900 656
rect 20 166 72 218
rect 204 94 256 103
rect 204 60 256 94
rect 204 51 256 60
<< metal2 >>
rect 110 1094 166 1100
rect 110 1042 112 1094
rect 164 1042 166 1094
rect 110 1036 166 1042
rect 846 656 902 662
rect 846 604 848 656
rect 900 604 902 656
rect 846 598 902 604
rect 18 218 74 224
rect 18 166 20 218
rect 72 166 74 218
rect 18 160 74 166
rect 202 103 258 110
rect 202 51 204 103
rect 256 51 258 103
rect 202 44 258 51
<< labels >>
rlabel metal2 110 1036 166 1100 0 D
port 1 nsew
rlabel metal2 846 598 902 662 0 G
port 2 nsew
rlabel metal2 18 160 74 224 0 S
port 3 nsew
rlabel metal2 202 44 258 110 0 B
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 920 1124
string generator scripts/draw_ea_cells.tcl, generated; edit the script, not the cell
<< end >>
