* DAC code held by bench levels through kit buffers
* held_code is in half units, as the logic freezes it: code = floor(held_code / 2), half = its last bit.
.param held_word = {floor(held_code / 2)}
.param held_bit5 = {floor(held_word / 32)}
.param held_bit4 = {floor(held_word / 16) - 2 * floor(held_word / 32)}
.param held_bit3 = {floor(held_word / 8) - 2 * floor(held_word / 16)}
.param held_bit2 = {floor(held_word / 4) - 2 * floor(held_word / 8)}
.param held_bit1 = {floor(held_word / 2) - 2 * floor(held_word / 4)}
.param held_bit0 = {held_word - 2 * floor(held_word / 2)}
.param held_half = {held_code - 2 * held_word}
Vheld_code5 held_code5 0 {held_bit5 * vdd}
Vheld_code4 held_code4 0 {held_bit4 * vdd}
Vheld_code3 held_code3 0 {held_bit3 * vdd}
Vheld_code2 held_code2 0 {held_bit2 * vdd}
Vheld_code1 held_code1 0 {held_bit1 * vdd}
Vheld_code0 held_code0 0 {held_bit0 * vdd}
Vheld_half held_half 0 {held_half * vdd}
xbuf_code5 held_code5 vss vss vddd vddd code5 sky130_fd_sc_hd__buf_2
xbuf_code4 held_code4 vss vss vddd vddd code4 sky130_fd_sc_hd__buf_2
xbuf_code3 held_code3 vss vss vddd vddd code3 sky130_fd_sc_hd__buf_2
xbuf_code2 held_code2 vss vss vddd vddd code2 sky130_fd_sc_hd__buf_2
xbuf_code1 held_code1 vss vss vddd vddd code1 sky130_fd_sc_hd__buf_2
xbuf_code0 held_code0 vss vss vddd vddd code0 sky130_fd_sc_hd__buf_2
xbuf_half held_half vss vss vddd vddd half sky130_fd_sc_hd__buf_2
