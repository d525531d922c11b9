* trim code of the passives corner, fourth order
* each corner runs at the code that the fourth order's 27 C trim chooses for its own passives,
* so that no corner is judged on a filter that never ships
.param rsheet = sw_sky130_fd_pr__res_high_po_rs
.param code = {rsheet > 345 ? 0 : rsheet < 300 ? 31 : 12}
.param bit0 = {floor(code/1) - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
