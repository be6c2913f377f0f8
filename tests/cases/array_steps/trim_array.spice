* Stand-in for the trim array in the array_steps bench tests: an ideal current from VDD into vsrc
* of stub_base plus stub_step for each unit switched on (a code line low turns its units on), and
* stub_extra more from code stub_jump_code up, so one step differs from the others.
.subckt trim_array VDD vbp vsrc code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6
bunits VDD vsrc i = {stub_base} + {stub_step} * (
+ (v(code_b0) < 0.9 ? 1 : 0) + 2 * (v(code_b1) < 0.9 ? 1 : 0) + 4 * (v(code_b2) < 0.9 ? 1 : 0)
+ + 8 * (v(code_b3) < 0.9 ? 1 : 0) + 16 * (v(code_b4) < 0.9 ? 1 : 0) + 32 * (v(code_b5) < 0.9 ? 1 : 0)
+ + 64 * (v(code_b6) < 0.9 ? 1 : 0)) + {stub_extra} * ((
+ (v(code_b0) < 0.9 ? 1 : 0) + 2 * (v(code_b1) < 0.9 ? 1 : 0) + 4 * (v(code_b2) < 0.9 ? 1 : 0)
+ + 8 * (v(code_b3) < 0.9 ? 1 : 0) + 16 * (v(code_b4) < 0.9 ? 1 : 0) + 32 * (v(code_b5) < 0.9 ? 1 : 0)
+ + 64 * (v(code_b6) < 0.9 ? 1 : 0)) > {stub_jump_code} - 0.5 ? 1 : 0)
.ends trim_array
