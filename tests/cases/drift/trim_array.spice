* Stand-in for the trim array in the drift bench tests: 42 uA for each unit switched on (a code line
* low turns its units on), and for each unit switched off a 127th of stub_leak plus stub_slope for
* each degree above -40 C.
.subckt trim_array VDD vbp vsrc code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6
bunits VDD vsrc i = 42u * v(units) + ({stub_leak} + {stub_slope} * (temper + 40)) * (127 - v(units)) / 127
bcount units 0 v = (v(code_b0) < 0.9 ? 1 : 0) + 2 * (v(code_b1) < 0.9 ? 1 : 0)
+ + 4 * (v(code_b2) < 0.9 ? 1 : 0) + 8 * (v(code_b3) < 0.9 ? 1 : 0) + 16 * (v(code_b4) < 0.9 ? 1 : 0)
+ + 32 * (v(code_b5) < 0.9 ? 1 : 0) + 64 * (v(code_b6) < 0.9 ? 1 : 0)
runits units 0 1meg
.ends trim_array
