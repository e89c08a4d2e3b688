bourdac buffer input capacitance against input level, unity gain into 2 pF

.param speed=1

vsupply VDD 0 {vdd}
vbench VDD_BENCH 0 {vdd}
vspeed speed_src 0 {speed*vdd}
xspeed speed_src 0 0 VDD_BENCH VDD_BENCH SPEED sky130_fd_sc_hd__buf_2

* one bias and buffer for each input level, 0 to vref in steps of vref/24
vin0 in0 0 dc {0*vref/24} ac 1
xbias0 VDD 0 iref0 bias
xota0 VDD 0 in0 out0 out0 iref0 SPEED ota
cload0 out0 0 2p
vin1 in1 0 dc {1*vref/24} ac 1
xbias1 VDD 0 iref1 bias
xota1 VDD 0 in1 out1 out1 iref1 SPEED ota
cload1 out1 0 2p
vin2 in2 0 dc {2*vref/24} ac 1
xbias2 VDD 0 iref2 bias
xota2 VDD 0 in2 out2 out2 iref2 SPEED ota
cload2 out2 0 2p
vin3 in3 0 dc {3*vref/24} ac 1
xbias3 VDD 0 iref3 bias
xota3 VDD 0 in3 out3 out3 iref3 SPEED ota
cload3 out3 0 2p
vin4 in4 0 dc {4*vref/24} ac 1
xbias4 VDD 0 iref4 bias
xota4 VDD 0 in4 out4 out4 iref4 SPEED ota
cload4 out4 0 2p
vin5 in5 0 dc {5*vref/24} ac 1
xbias5 VDD 0 iref5 bias
xota5 VDD 0 in5 out5 out5 iref5 SPEED ota
cload5 out5 0 2p
vin6 in6 0 dc {6*vref/24} ac 1
xbias6 VDD 0 iref6 bias
xota6 VDD 0 in6 out6 out6 iref6 SPEED ota
cload6 out6 0 2p
vin7 in7 0 dc {7*vref/24} ac 1
xbias7 VDD 0 iref7 bias
xota7 VDD 0 in7 out7 out7 iref7 SPEED ota
cload7 out7 0 2p
vin8 in8 0 dc {8*vref/24} ac 1
xbias8 VDD 0 iref8 bias
xota8 VDD 0 in8 out8 out8 iref8 SPEED ota
cload8 out8 0 2p
vin9 in9 0 dc {9*vref/24} ac 1
xbias9 VDD 0 iref9 bias
xota9 VDD 0 in9 out9 out9 iref9 SPEED ota
cload9 out9 0 2p
vin10 in10 0 dc {10*vref/24} ac 1
xbias10 VDD 0 iref10 bias
xota10 VDD 0 in10 out10 out10 iref10 SPEED ota
cload10 out10 0 2p
vin11 in11 0 dc {11*vref/24} ac 1
xbias11 VDD 0 iref11 bias
xota11 VDD 0 in11 out11 out11 iref11 SPEED ota
cload11 out11 0 2p
vin12 in12 0 dc {12*vref/24} ac 1
xbias12 VDD 0 iref12 bias
xota12 VDD 0 in12 out12 out12 iref12 SPEED ota
cload12 out12 0 2p
vin13 in13 0 dc {13*vref/24} ac 1
xbias13 VDD 0 iref13 bias
xota13 VDD 0 in13 out13 out13 iref13 SPEED ota
cload13 out13 0 2p
vin14 in14 0 dc {14*vref/24} ac 1
xbias14 VDD 0 iref14 bias
xota14 VDD 0 in14 out14 out14 iref14 SPEED ota
cload14 out14 0 2p
vin15 in15 0 dc {15*vref/24} ac 1
xbias15 VDD 0 iref15 bias
xota15 VDD 0 in15 out15 out15 iref15 SPEED ota
cload15 out15 0 2p
vin16 in16 0 dc {16*vref/24} ac 1
xbias16 VDD 0 iref16 bias
xota16 VDD 0 in16 out16 out16 iref16 SPEED ota
cload16 out16 0 2p
vin17 in17 0 dc {17*vref/24} ac 1
xbias17 VDD 0 iref17 bias
xota17 VDD 0 in17 out17 out17 iref17 SPEED ota
cload17 out17 0 2p
vin18 in18 0 dc {18*vref/24} ac 1
xbias18 VDD 0 iref18 bias
xota18 VDD 0 in18 out18 out18 iref18 SPEED ota
cload18 out18 0 2p
vin19 in19 0 dc {19*vref/24} ac 1
xbias19 VDD 0 iref19 bias
xota19 VDD 0 in19 out19 out19 iref19 SPEED ota
cload19 out19 0 2p
vin20 in20 0 dc {20*vref/24} ac 1
xbias20 VDD 0 iref20 bias
xota20 VDD 0 in20 out20 out20 iref20 SPEED ota
cload20 out20 0 2p
vin21 in21 0 dc {21*vref/24} ac 1
xbias21 VDD 0 iref21 bias
xota21 VDD 0 in21 out21 out21 iref21 SPEED ota
cload21 out21 0 2p
vin22 in22 0 dc {22*vref/24} ac 1
xbias22 VDD 0 iref22 bias
xota22 VDD 0 in22 out22 out22 iref22 SPEED ota
cload22 out22 0 2p
vin23 in23 0 dc {23*vref/24} ac 1
xbias23 VDD 0 iref23 bias
xota23 VDD 0 in23 out23 out23 iref23 SPEED ota
cload23 out23 0 2p
vin24 in24 0 dc {24*vref/24} ac 1
xbias24 VDD 0 iref24 bias
xota24 VDD 0 in24 out24 out24 iref24 SPEED ota
cload24 out24 0 2p

* guides each operating point to the follower state
.nodeset v(out0)={0*vref/24} v(out1)={1*vref/24} v(out2)={2*vref/24} v(out3)={3*vref/24} v(out4)={4*vref/24} v(out5)={5*vref/24} v(out6)={6*vref/24} v(out7)={7*vref/24} v(out8)={8*vref/24} v(out9)={9*vref/24} v(out10)={10*vref/24} v(out11)={11*vref/24} v(out12)={12*vref/24} v(out13)={13*vref/24} v(out14)={14*vref/24} v(out15)={15*vref/24} v(out16)={16*vref/24} v(out17)={17*vref/24} v(out18)={18*vref/24} v(out19)={19*vref/24} v(out20)={20*vref/24} v(out21)={21*vref/24} v(out22)={22*vref/24} v(out23)={23*vref/24} v(out24)={24*vref/24}

.control
op
* 10 kHz lies below the slow-mode loop bandwidth, 1 MHz above the fast-mode one
ac dec 2 10k 1meg
let cin0 = real(imag(-i(vin0)) / (2 * pi * frequency)) * 1e15
let cin1 = real(imag(-i(vin1)) / (2 * pi * frequency)) * 1e15
let cin2 = real(imag(-i(vin2)) / (2 * pi * frequency)) * 1e15
let cin3 = real(imag(-i(vin3)) / (2 * pi * frequency)) * 1e15
let cin4 = real(imag(-i(vin4)) / (2 * pi * frequency)) * 1e15
let cin5 = real(imag(-i(vin5)) / (2 * pi * frequency)) * 1e15
let cin6 = real(imag(-i(vin6)) / (2 * pi * frequency)) * 1e15
let cin7 = real(imag(-i(vin7)) / (2 * pi * frequency)) * 1e15
let cin8 = real(imag(-i(vin8)) / (2 * pi * frequency)) * 1e15
let cin9 = real(imag(-i(vin9)) / (2 * pi * frequency)) * 1e15
let cin10 = real(imag(-i(vin10)) / (2 * pi * frequency)) * 1e15
let cin11 = real(imag(-i(vin11)) / (2 * pi * frequency)) * 1e15
let cin12 = real(imag(-i(vin12)) / (2 * pi * frequency)) * 1e15
let cin13 = real(imag(-i(vin13)) / (2 * pi * frequency)) * 1e15
let cin14 = real(imag(-i(vin14)) / (2 * pi * frequency)) * 1e15
let cin15 = real(imag(-i(vin15)) / (2 * pi * frequency)) * 1e15
let cin16 = real(imag(-i(vin16)) / (2 * pi * frequency)) * 1e15
let cin17 = real(imag(-i(vin17)) / (2 * pi * frequency)) * 1e15
let cin18 = real(imag(-i(vin18)) / (2 * pi * frequency)) * 1e15
let cin19 = real(imag(-i(vin19)) / (2 * pi * frequency)) * 1e15
let cin20 = real(imag(-i(vin20)) / (2 * pi * frequency)) * 1e15
let cin21 = real(imag(-i(vin21)) / (2 * pi * frequency)) * 1e15
let cin22 = real(imag(-i(vin22)) / (2 * pi * frequency)) * 1e15
let cin23 = real(imag(-i(vin23)) / (2 * pi * frequency)) * 1e15
let cin24 = real(imag(-i(vin24)) / (2 * pi * frequency)) * 1e15

* extremes over the input range from 50 mV, where the buffer's codes begin, and from 0 V
let low = cin1
let high = cin1
let low = (low + cin2 - abs(low - cin2)) / 2
let high = (high + cin2 + abs(high - cin2)) / 2
let low = (low + cin3 - abs(low - cin3)) / 2
let high = (high + cin3 + abs(high - cin3)) / 2
let low = (low + cin4 - abs(low - cin4)) / 2
let high = (high + cin4 + abs(high - cin4)) / 2
let low = (low + cin5 - abs(low - cin5)) / 2
let high = (high + cin5 + abs(high - cin5)) / 2
let low = (low + cin6 - abs(low - cin6)) / 2
let high = (high + cin6 + abs(high - cin6)) / 2
let low = (low + cin7 - abs(low - cin7)) / 2
let high = (high + cin7 + abs(high - cin7)) / 2
let low = (low + cin8 - abs(low - cin8)) / 2
let high = (high + cin8 + abs(high - cin8)) / 2
let low = (low + cin9 - abs(low - cin9)) / 2
let high = (high + cin9 + abs(high - cin9)) / 2
let low = (low + cin10 - abs(low - cin10)) / 2
let high = (high + cin10 + abs(high - cin10)) / 2
let low = (low + cin11 - abs(low - cin11)) / 2
let high = (high + cin11 + abs(high - cin11)) / 2
let low = (low + cin12 - abs(low - cin12)) / 2
let high = (high + cin12 + abs(high - cin12)) / 2
let low = (low + cin13 - abs(low - cin13)) / 2
let high = (high + cin13 + abs(high - cin13)) / 2
let low = (low + cin14 - abs(low - cin14)) / 2
let high = (high + cin14 + abs(high - cin14)) / 2
let low = (low + cin15 - abs(low - cin15)) / 2
let high = (high + cin15 + abs(high - cin15)) / 2
let low = (low + cin16 - abs(low - cin16)) / 2
let high = (high + cin16 + abs(high - cin16)) / 2
let low = (low + cin17 - abs(low - cin17)) / 2
let high = (high + cin17 + abs(high - cin17)) / 2
let low = (low + cin18 - abs(low - cin18)) / 2
let high = (high + cin18 + abs(high - cin18)) / 2
let low = (low + cin19 - abs(low - cin19)) / 2
let high = (high + cin19 + abs(high - cin19)) / 2
let low = (low + cin20 - abs(low - cin20)) / 2
let high = (high + cin20 + abs(high - cin20)) / 2
let low = (low + cin21 - abs(low - cin21)) / 2
let high = (high + cin21 + abs(high - cin21)) / 2
let low = (low + cin22 - abs(low - cin22)) / 2
let high = (high + cin22 + abs(high - cin22)) / 2
let low = (low + cin23 - abs(low - cin23)) / 2
let high = (high + cin23 + abs(high - cin23)) / 2
let low = (low + cin24 - abs(low - cin24)) / 2
let high = (high + cin24 + abs(high - cin24)) / 2
let codes_change = high - low
let low = (low + cin0 - abs(low - cin0)) / 2
let high = (high + cin0 + abs(high - cin0)) / 2
let full_change = high - low
let cin_change_10k_ff = full_change[0]
let cin_change_1meg_ff = full_change[4]
let cin_codes_change_10k_ff = codes_change[0]
let cin_codes_change_1meg_ff = codes_change[4]
let cin_change_ff = (cin_change_10k_ff + cin_change_1meg_ff + abs(cin_change_10k_ff - cin_change_1meg_ff)) / 2
let cin_codes_change_ff = (cin_codes_change_10k_ff + cin_codes_change_1meg_ff + abs(cin_codes_change_10k_ff - cin_codes_change_1meg_ff)) / 2
let cin_mid_10k_ff = cin12[0]
let cin_mid_1meg_ff = cin12[4]
print cin_change_ff cin_codes_change_ff cin_change_10k_ff cin_change_1meg_ff cin_codes_change_10k_ff cin_codes_change_1meg_ff
print cin_mid_10k_ff cin_mid_1meg_ff
.endc
