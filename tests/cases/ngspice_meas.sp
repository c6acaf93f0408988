* log_values test input: two measures that succeed, one that fails, and an echoed value
v1 a 0 pulse(0 1 1n 1n 1n 5n 20n)
r1 a 0 1k
.control
tran 0.1n 10n
meas tran vmax max v(a)
meas tran tup when v(a)=0.5 rise=1
meas tran tnever when v(a)=5 rise=1
let r_ia = i(v1)[50]
echo "ia = $&r_ia"
.endc
.end
