* Livaro model parameters: loop capacitor banks at code 4

vdd vdd 0 {vdd}
vcmr cmr 0 {vdd/2}

* code 4: part 2 off, parts 1 and 0 on
ven2 en2 0 0
ven1 en1 0 {vdd}
ven0 en0 0 {vdd}

* drive each top plate, sense the current at its bottom plate
vt1 t1 cmr dc 0 ac 1
vs1 b1 cmr 0
xc1 t1 b1 en2 en1 en0 0 capbank c={c1}
vt2 t2 cmr dc 0 ac 1
vs2 b2 cmr 0
xc2 t2 b2 en2 en1 en0 0 capbank c={c2}
vta ta cmr dc 0 ac 1
vsa ba cmr 0
xca ta ba en2 en1 en0 0 capbank c={c_a}
vt0 t0 cmr dc 0 ac 1
vs0 b0 cmr 0
xc0 t0 b0 en2 en1 en0 0 capbank c={c_0}

.control
set num_threads=1
ac lin 1 1meg 1meg
let cap1 = mag(i(vs1)) / (2 * pi * 1meg)
let cap2 = mag(i(vs2)) / (2 * pi * 1meg)
let cap_a = mag(i(vsa)) / (2 * pi * 1meg)
let cap_0 = mag(i(vs0)) / (2 * pi * 1meg)
print cap1 cap2 cap_a cap_0
echo caps_done = 1
.endc
.end
