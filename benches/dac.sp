Purtick DAC: steps around the major carries into the ring's input device

* A step of one LSB is 0.1 % of the full scale, the size of the default reltol, so a sweep
* point may stop a whole LSB short of its solution; 1e-6 resolves 0.01 LSB.
.options num_threads=1 klu reltol=1e-6
.param supply={vdd}

Vdd vdd 0 {supply}
Vss vss 0 0

* codes visited: 0, then c-1, c and c+1 for every multiple c of 32 from 32 to 992, then 1023
* Sweep point k = 3j+1 ... 3j+3 lands on 32(j+1)-1 ... 32(j+1)+1, so each carry is followed by an
* ordinary step of one LSB.
Vk k 0 0
.param points=95
.func carry(n) {32*(floor((n - 1)/3 + 1e-6) + 1)}
.func offset(n) {n - 1 - 3*floor((n - 1)/3 + 1e-6) - 1}
Bcount count 0 v={v(k) < 0.5 ? 0 : (v(k) > points - 1.5 ? 1023 : carry(v(k)) + offset(v(k)))}

* code lines from the count, each bit through 1 kohm
.func bit(n) {supply*(floor(v(count)/2**n + 1e-6) - 2*floor(v(count)/2**(n+1) + 1e-6))}
B9 c9 0 v=bit(9)
B8 c8 0 v=bit(8)
B7 c7 0 v=bit(7)
B6 c6 0 v=bit(6)
B5 c5 0 v=bit(5)
B4 c4 0 v=bit(4)
B3 c3 0 v=bit(3)
B2 c2 0 v=bit(2)
B1 c1 0 v=bit(1)
B0 c0 0 v=bit(0)
R9 c9 code9 1k
R8 c8 code8 1k
R7 c7 code7 1k
R6 c6 code6 1k
R5 c5 code5 1k
R4 c4 code4 1k
R3 c3 code3 1k
R2 c2 code2 1k
R1 c1 code1 1k
R0 c0 code0 1k

* DAC reference: the bias's 20 uA sink
Iref ib_dac vss 20u

* DAC into the ring through an ammeter
Xdac vdd vss code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ib_dac out dac
Vmeter out ictl 0

* ring with its stages off, so ictl sees the input diode alone
* The floor and the V-to-I's idle current stand in as 0.7 mA, which places ictl at its level
* near lock with the DAC at mid code.
Ifloor vss ictl 0.7m
Xring vdd vss ictl vss vss vss vss vss vco ring
Cw_ictl ictl vss 20f

.control
set num_threads=1
dc vk 0 94 1
let iout = i(vmeter)
let count = v(count)
let n = length(iout)
if n = 95
  let codes_ok = 1
  if count[0] > 0.5
    let codes_ok = 0
  end
  if abs(count[2] - 32) > 0.5
    let codes_ok = 0
  end
  if abs(count[93] - 993) > 0.5
    let codes_ok = 0
  end
  if count[94] < 1022.5
    let codes_ok = 0
  end
  let lsb = (iout[94] - iout[0])/1023
  if codes_ok = 1
    if lsb > 0
      let worst = 0
      let worst_code = 0
      let index = 1
      while index < 93
        let step = 0
        while step < 2
          let dnl = abs((iout[index + step + 1] - iout[index + step])/lsb - 1)
          if dnl > worst
            let worst = dnl
            let worst_code = count[index + step + 1]
          end
          let step = step + 1
        end
        let index = index + 3
      end
      let lsb_na = lsb*1e9
      let full_scale_ua = iout[94]*1e6
      let ictl_mid_v = v(ictl)[46]
      echo "lsb_na = $&lsb_na"
      echo "full_scale_ua = $&full_scale_ua"
      echo "ictl_mid_v = $&ictl_mid_v"
      echo "dnl_worst_code = $&worst_code"
      echo "dnl_max_lsb = $&worst"
    else
      echo "dac: no positive LSB, no figures"
    end
  else
    echo "dac: codes of the sweep are not the carries, no figures"
  end
else
  echo "dac: sweep incomplete, no figures"
end
.endc
.end
