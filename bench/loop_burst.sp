* KREST loop bench: the logic's set-up burst, pulses of 20 ps every 40 ps from 20 ps on
* pulses k < burst; the others after the run, so that no time point falls on them
.func on(k, t) {t + (k >= burst)}
vcfg cfgclk 0 pwl(0 0
+ {on(0,2e-11)} 0 {on(0,2.2e-11)} {vdd} {on(0,4e-11)} {vdd} {on(0,4.2e-11)} 0
+ {on(1,6e-11)} 0 {on(1,6.2e-11)} {vdd} {on(1,8e-11)} {vdd} {on(1,8.2e-11)} 0
+ {on(2,1e-10)} 0 {on(2,1.02e-10)} {vdd} {on(2,1.2e-10)} {vdd} {on(2,1.22e-10)} 0
+ {on(3,1.4e-10)} 0 {on(3,1.42e-10)} {vdd} {on(3,1.6e-10)} {vdd} {on(3,1.62e-10)} 0
+ {on(4,1.8e-10)} 0 {on(4,1.82e-10)} {vdd} {on(4,2e-10)} {vdd} {on(4,2.02e-10)} 0
+ {on(5,2.2e-10)} 0 {on(5,2.22e-10)} {vdd} {on(5,2.4e-10)} {vdd} {on(5,2.42e-10)} 0
+ {on(6,2.6e-10)} 0 {on(6,2.62e-10)} {vdd} {on(6,2.8e-10)} {vdd} {on(6,2.82e-10)} 0
+ {on(7,3e-10)} 0 {on(7,3.02e-10)} {vdd} {on(7,3.2e-10)} {vdd} {on(7,3.22e-10)} 0
+ {on(8,3.4e-10)} 0 {on(8,3.42e-10)} {vdd} {on(8,3.6e-10)} {vdd} {on(8,3.62e-10)} 0
+ {on(9,3.8e-10)} 0 {on(9,3.82e-10)} {vdd} {on(9,4e-10)} {vdd} {on(9,4.02e-10)} 0
+ {on(10,4.2e-10)} 0 {on(10,4.22e-10)} {vdd} {on(10,4.4e-10)} {vdd} {on(10,4.42e-10)} 0
+ {on(11,4.6e-10)} 0 {on(11,4.62e-10)} {vdd} {on(11,4.8e-10)} {vdd} {on(11,4.82e-10)} 0
+ {on(12,5e-10)} 0 {on(12,5.02e-10)} {vdd} {on(12,5.2e-10)} {vdd} {on(12,5.22e-10)} 0
+ {on(13,5.4e-10)} 0 {on(13,5.42e-10)} {vdd} {on(13,5.6e-10)} {vdd} {on(13,5.62e-10)} 0
+ {on(14,5.8e-10)} 0 {on(14,5.82e-10)} {vdd} {on(14,6e-10)} {vdd} {on(14,6.02e-10)} 0
+ {on(15,6.2e-10)} 0 {on(15,6.22e-10)} {vdd} {on(15,6.4e-10)} {vdd} {on(15,6.42e-10)} 0
+ {on(16,6.6e-10)} 0 {on(16,6.62e-10)} {vdd} {on(16,6.8e-10)} {vdd} {on(16,6.82e-10)} 0
+ {on(17,7e-10)} 0 {on(17,7.02e-10)} {vdd} {on(17,7.2e-10)} {vdd} {on(17,7.22e-10)} 0
+ {on(18,7.4e-10)} 0 {on(18,7.42e-10)} {vdd} {on(18,7.6e-10)} {vdd} {on(18,7.62e-10)} 0
+ {on(19,7.8e-10)} 0 {on(19,7.82e-10)} {vdd} {on(19,8e-10)} {vdd} {on(19,8.02e-10)} 0
+ {on(20,8.2e-10)} 0 {on(20,8.22e-10)} {vdd} {on(20,8.4e-10)} {vdd} {on(20,8.42e-10)} 0
+ {on(21,8.6e-10)} 0 {on(21,8.62e-10)} {vdd} {on(21,8.8e-10)} {vdd} {on(21,8.82e-10)} 0
+ {on(22,9e-10)} 0 {on(22,9.02e-10)} {vdd} {on(22,9.2e-10)} {vdd} {on(22,9.22e-10)} 0
+ {on(23,9.4e-10)} 0 {on(23,9.42e-10)} {vdd} {on(23,9.6e-10)} {vdd} {on(23,9.62e-10)} 0
+ {on(24,9.8e-10)} 0 {on(24,9.82e-10)} {vdd} {on(24,1e-09)} {vdd} {on(24,1.002e-09)} 0
+ {on(25,1.02e-09)} 0 {on(25,1.022e-09)} {vdd} {on(25,1.04e-09)} {vdd} {on(25,1.042e-09)} 0
+ {on(26,1.06e-09)} 0 {on(26,1.062e-09)} {vdd} {on(26,1.08e-09)} {vdd} {on(26,1.082e-09)} 0
+ {on(27,1.1e-09)} 0 {on(27,1.102e-09)} {vdd} {on(27,1.12e-09)} {vdd} {on(27,1.122e-09)} 0
+ {on(28,1.14e-09)} 0 {on(28,1.142e-09)} {vdd} {on(28,1.16e-09)} {vdd} {on(28,1.162e-09)} 0
+ {on(29,1.18e-09)} 0 {on(29,1.182e-09)} {vdd} {on(29,1.2e-09)} {vdd} {on(29,1.202e-09)} 0
+ {on(30,1.22e-09)} 0 {on(30,1.222e-09)} {vdd} {on(30,1.24e-09)} {vdd} {on(30,1.242e-09)} 0
+ {on(31,1.26e-09)} 0 {on(31,1.262e-09)} {vdd} {on(31,1.28e-09)} {vdd} {on(31,1.282e-09)} 0
+ {on(32,1.3e-09)} 0 {on(32,1.302e-09)} {vdd} {on(32,1.32e-09)} {vdd} {on(32,1.322e-09)} 0
+ {on(33,1.34e-09)} 0 {on(33,1.342e-09)} {vdd} {on(33,1.36e-09)} {vdd} {on(33,1.362e-09)} 0
+ {on(34,1.38e-09)} 0 {on(34,1.382e-09)} {vdd} {on(34,1.4e-09)} {vdd} {on(34,1.402e-09)} 0
+ {on(35,1.42e-09)} 0 {on(35,1.422e-09)} {vdd} {on(35,1.44e-09)} {vdd} {on(35,1.442e-09)} 0
+ {on(36,1.46e-09)} 0 {on(36,1.462e-09)} {vdd} {on(36,1.48e-09)} {vdd} {on(36,1.482e-09)} 0
+ {on(37,1.5e-09)} 0 {on(37,1.502e-09)} {vdd} {on(37,1.52e-09)} {vdd} {on(37,1.522e-09)} 0
+ {on(38,1.54e-09)} 0 {on(38,1.542e-09)} {vdd} {on(38,1.56e-09)} {vdd} {on(38,1.562e-09)} 0
+ {on(39,1.58e-09)} 0 {on(39,1.582e-09)} {vdd} {on(39,1.6e-09)} {vdd} {on(39,1.602e-09)} 0
+ {on(40,1.62e-09)} 0 {on(40,1.622e-09)} {vdd} {on(40,1.64e-09)} {vdd} {on(40,1.642e-09)} 0
+ {on(41,1.66e-09)} 0 {on(41,1.662e-09)} {vdd} {on(41,1.68e-09)} {vdd} {on(41,1.682e-09)} 0
+ {on(42,1.7e-09)} 0 {on(42,1.702e-09)} {vdd} {on(42,1.72e-09)} {vdd} {on(42,1.722e-09)} 0
+ {on(43,1.74e-09)} 0 {on(43,1.742e-09)} {vdd} {on(43,1.76e-09)} {vdd} {on(43,1.762e-09)} 0
+ {on(44,1.78e-09)} 0 {on(44,1.782e-09)} {vdd} {on(44,1.8e-09)} {vdd} {on(44,1.802e-09)} 0
+ {on(45,1.82e-09)} 0 {on(45,1.822e-09)} {vdd} {on(45,1.84e-09)} {vdd} {on(45,1.842e-09)} 0
+ {on(46,1.86e-09)} 0 {on(46,1.862e-09)} {vdd} {on(46,1.88e-09)} {vdd} {on(46,1.882e-09)} 0
+ {on(47,1.9e-09)} 0 {on(47,1.902e-09)} {vdd} {on(47,1.92e-09)} {vdd} {on(47,1.922e-09)} 0
+ {on(48,1.94e-09)} 0 {on(48,1.942e-09)} {vdd} {on(48,1.96e-09)} {vdd} {on(48,1.962e-09)} 0
+ {on(49,1.98e-09)} 0 {on(49,1.982e-09)} {vdd} {on(49,2e-09)} {vdd} {on(49,2.002e-09)} 0
+ {on(50,2.02e-09)} 0 {on(50,2.022e-09)} {vdd} {on(50,2.04e-09)} {vdd} {on(50,2.042e-09)} 0
+ {on(51,2.06e-09)} 0 {on(51,2.062e-09)} {vdd} {on(51,2.08e-09)} {vdd} {on(51,2.082e-09)} 0
+ {on(52,2.1e-09)} 0 {on(52,2.102e-09)} {vdd} {on(52,2.12e-09)} {vdd} {on(52,2.122e-09)} 0
+ {on(53,2.14e-09)} 0 {on(53,2.142e-09)} {vdd} {on(53,2.16e-09)} {vdd} {on(53,2.162e-09)} 0
+ {on(54,2.18e-09)} 0 {on(54,2.182e-09)} {vdd} {on(54,2.2e-09)} {vdd} {on(54,2.202e-09)} 0
+ {on(55,2.22e-09)} 0 {on(55,2.222e-09)} {vdd} {on(55,2.24e-09)} {vdd} {on(55,2.242e-09)} 0
+ {on(56,2.26e-09)} 0 {on(56,2.262e-09)} {vdd} {on(56,2.28e-09)} {vdd} {on(56,2.282e-09)} 0)
