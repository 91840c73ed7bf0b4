* Toggle of yolk_clkdiv2: the highest CLK frequency of a fixed list at which Q divides by two from the first edge
.param vdd=1.8 cload=10f
.csparam supply={vdd}

xdut CLK RESET_B Q VPWR VGND VPB VNB yolk_clkdiv2

vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vpb VPB 0 {vdd}
vnb VNB 0 0

* RESET_B rises 1.45 ns before the first CLK edge at every step, with CLK low
vreset RESET_B 0 pwl(0 0 0.5n 0 0.55n {vdd})
vclk CLK 0 pulse(0 {vdd} 2n 50p 50p 950p 2n)
cl Q 0 {cload}

.control
compose steps_mhz values 500 630 800 1000 1250 1600 2000 2500 3150 4000 5000 6300 8000
let first_edge = 2n
let edge = 50p
let cycles = 10
let half = supply / 2
let fmax_mhz = 0
let step = 0

* Q is read against half the supply at the middle of every rising CLK edge, and must read low after an
* even count of edges and high after an odd count. A divide by three (1, 0, 0) fails here, and so does a
* CLK to Q delay of a period or more, because Q could then come from any earlier edge.
while step < length(steps_mhz)
  let period = 1e-6 / steps_mhz[step]
  let width = period / 2 - edge
  let stop = first_edge + cycles * period + edge
  alter @vclk[pulse] = [ 0 $&supply $&first_edge $&edge $&edge $&width $&period ]
  tran 1p $&stop
  linearize v(Q)

  let edges = 0
  let wrong = 0
  set levels = ""
  while edges <= cycles
    let sample = v(Q)[floor((first_edge + edge / 2 + edges * period) / 1p + 0.5)]
    let odd = edges - 2 * floor(edges / 2)
    if sample > half
      set levels = "$levels 1"
      let wrong = wrong + 1 - odd
    else
      set levels = "$levels 0"
      let wrong = wrong + odd
    end
    let edges = edges + 1
  end

  let mhz = steps_mhz[step]
  echo "toggle at $&mhz MHz, Q from the first edge:$levels"
  if wrong > 0
    break
  end
  let fmax_mhz = steps_mhz[step]
  let step = step + 1
end

* a divider that fails the first step prints no figure, so its row fails
if fmax_mhz > 0
  print fmax_mhz
else
  let mhz = steps_mhz[0]
  echo "toggle: Q does not divide by two at $&mhz MHz"
end
.endc

.end
