elements: extracted array alone through the 33 thermometer patterns, summing nodes held at VREF/2

* KLU takes each operating point of the extracted array about six times faster than Sparse.
.option klu

* SUPPLIES
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rvref vref_src vref 1
vsump sump 0 {vref/2}
vsumn sumn 0 {vref/2}

xarray
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 db19 db20 db21 db22 db23 db24 db25 db26 db27 db28 db29 db30 db31 db32
+ sump sumn vref 0 sendal_taps_array

* TAP INPUTS
* Every tap starts low, D at 0 and DB at VDD, each through 1 kOhm.
vd1 d1_src 0 dc 0
rd1 d1_src d1 1k
vdb1 db1_src 0 dc {vdd}
rdb1 db1_src db1 1k
vd2 d2_src 0 dc 0
rd2 d2_src d2 1k
vdb2 db2_src 0 dc {vdd}
rdb2 db2_src db2 1k
vd3 d3_src 0 dc 0
rd3 d3_src d3 1k
vdb3 db3_src 0 dc {vdd}
rdb3 db3_src db3 1k
vd4 d4_src 0 dc 0
rd4 d4_src d4 1k
vdb4 db4_src 0 dc {vdd}
rdb4 db4_src db4 1k
vd5 d5_src 0 dc 0
rd5 d5_src d5 1k
vdb5 db5_src 0 dc {vdd}
rdb5 db5_src db5 1k
vd6 d6_src 0 dc 0
rd6 d6_src d6 1k
vdb6 db6_src 0 dc {vdd}
rdb6 db6_src db6 1k
vd7 d7_src 0 dc 0
rd7 d7_src d7 1k
vdb7 db7_src 0 dc {vdd}
rdb7 db7_src db7 1k
vd8 d8_src 0 dc 0
rd8 d8_src d8 1k
vdb8 db8_src 0 dc {vdd}
rdb8 db8_src db8 1k
vd9 d9_src 0 dc 0
rd9 d9_src d9 1k
vdb9 db9_src 0 dc {vdd}
rdb9 db9_src db9 1k
vd10 d10_src 0 dc 0
rd10 d10_src d10 1k
vdb10 db10_src 0 dc {vdd}
rdb10 db10_src db10 1k
vd11 d11_src 0 dc 0
rd11 d11_src d11 1k
vdb11 db11_src 0 dc {vdd}
rdb11 db11_src db11 1k
vd12 d12_src 0 dc 0
rd12 d12_src d12 1k
vdb12 db12_src 0 dc {vdd}
rdb12 db12_src db12 1k
vd13 d13_src 0 dc 0
rd13 d13_src d13 1k
vdb13 db13_src 0 dc {vdd}
rdb13 db13_src db13 1k
vd14 d14_src 0 dc 0
rd14 d14_src d14 1k
vdb14 db14_src 0 dc {vdd}
rdb14 db14_src db14 1k
vd15 d15_src 0 dc 0
rd15 d15_src d15 1k
vdb15 db15_src 0 dc {vdd}
rdb15 db15_src db15 1k
vd16 d16_src 0 dc 0
rd16 d16_src d16 1k
vdb16 db16_src 0 dc {vdd}
rdb16 db16_src db16 1k
vd17 d17_src 0 dc 0
rd17 d17_src d17 1k
vdb17 db17_src 0 dc {vdd}
rdb17 db17_src db17 1k
vd18 d18_src 0 dc 0
rd18 d18_src d18 1k
vdb18 db18_src 0 dc {vdd}
rdb18 db18_src db18 1k
vd19 d19_src 0 dc 0
rd19 d19_src d19 1k
vdb19 db19_src 0 dc {vdd}
rdb19 db19_src db19 1k
vd20 d20_src 0 dc 0
rd20 d20_src d20 1k
vdb20 db20_src 0 dc {vdd}
rdb20 db20_src db20 1k
vd21 d21_src 0 dc 0
rd21 d21_src d21 1k
vdb21 db21_src 0 dc {vdd}
rdb21 db21_src db21 1k
vd22 d22_src 0 dc 0
rd22 d22_src d22 1k
vdb22 db22_src 0 dc {vdd}
rdb22 db22_src db22 1k
vd23 d23_src 0 dc 0
rd23 d23_src d23 1k
vdb23 db23_src 0 dc {vdd}
rdb23 db23_src db23 1k
vd24 d24_src 0 dc 0
rd24 d24_src d24 1k
vdb24 db24_src 0 dc {vdd}
rdb24 db24_src db24 1k
vd25 d25_src 0 dc 0
rd25 d25_src d25 1k
vdb25 db25_src 0 dc {vdd}
rdb25 db25_src db25 1k
vd26 d26_src 0 dc 0
rd26 d26_src d26 1k
vdb26 db26_src 0 dc {vdd}
rdb26 db26_src db26 1k
vd27 d27_src 0 dc 0
rd27 d27_src d27 1k
vdb27 db27_src 0 dc {vdd}
rdb27 db27_src db27 1k
vd28 d28_src 0 dc 0
rd28 d28_src d28 1k
vdb28 db28_src 0 dc {vdd}
rdb28 db28_src db28 1k
vd29 d29_src 0 dc 0
rd29 d29_src d29 1k
vdb29 db29_src 0 dc {vdd}
rdb29 db29_src db29 1k
vd30 d30_src 0 dc 0
rd30 d30_src d30 1k
vdb30 db30_src 0 dc {vdd}
rdb30 db30_src db30 1k
vd31 d31_src 0 dc 0
rd31 d31_src d31 1k
vdb31 db31_src 0 dc {vdd}
rdb31 db31_src db31 1k
vd32 d32_src 0 dc 0
rd32 d32_src d32 1k
vdb32 db32_src 0 dc {vdd}
rdb32 db32_src db32 1k

* THERMOMETER PATTERNS
* Pattern k has taps 1 to k high. Only the sources change between operating points, so the
* netlist is parsed once and every pattern keeps the run's mismatch draw.
.control
set num_threads=1
save i(vsump) i(vsumn) v(vdd)
op
let level = i(vsump) - i(vsumn)
print level
let high = v(vdd)
set high = "$&high"
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  alter vd$k dc = $high
  alter vdb$k dc = 0
  op
  let level = i(vsump) - i(vsumn)
  print level
end
.endc
.end
