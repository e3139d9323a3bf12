bank differential admittance of the switched capacitor bank per code
* ==============================================================================
* bank.sp               Bank admittance at 1.6 GHz for every code
* ==============================================================================

* tp and tn sit at the tank's common mode and take opposite halves of a 1 V
* differential drive, so (i(vtn) - i(vtp)) / 2 is the differential admittance.
* Each code is one AC point, appended to bank.dat as code, real and imaginary
* part, and python/aldra/bank.py reads the table.

.param rsource = 1k

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Tank nodes
* ------------------------------------------------------------------------------

vtp tp 0 dc {vdd/2} ac 0.5
vtn tn 0 dc {vdd/2} ac 0.5 180

* ------------------------------------------------------------------------------
* Code inputs through the calibration logic's output resistance
* ------------------------------------------------------------------------------

vb0 bs0 0 dc 0
vb1 bs1 0 dc 0
vb2 bs2 0 dc 0
vb3 bs3 0 dc 0
vb4 bs4 0 dc 0
rb0 bs0 b0 {rsource}
rb1 bs1 b1 {rsource}
rb2 bs2 b2 {rsource}
rb3 bs3 b3 {rsource}
rb4 bs4 b4 {rsource}

* ------------------------------------------------------------------------------
* Bank under test
* ------------------------------------------------------------------------------

xbank tp tn b0 b1 b2 b3 b4 vdd 0 cap_bank

.control
set num_threads=1
set appendwrite
set wr_singlescale
shell rm -f bank.dat

* supply level for the code sources
op
let high = v(vdd)
set high = "$&high"

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $code
  let bit = 0
  while bit < 5
    let level = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    if level > 0.5
      alter vb$&bit dc = $high
    else
      alter vb$&bit dc = 0
    end
    let bit = bit + 1
  end
  ac lin 1 1.6g 1.6g
  let ydiff = (i(vtn) - i(vtp)) / 2
  let index = real(ydiff) * 0 + $code
  wrdata bank.dat index real(ydiff) imag(ydiff)
end
rusage time
.endc

.end
