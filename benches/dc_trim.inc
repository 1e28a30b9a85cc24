* Sets the code whose core current lies nearest 2.0 mA, by a successive
* approximation on operating points through the CODE_LOAD restore path, as a
* trim would leave it. The deck names its code sources vci0 to vci4, holds
* CODE_LOAD high, and reads the core current, M1's, as the tank's DC current.
* Control variables (set) are used because vectors stay behind in each op's plot.
.control
op
let high = v(vddd)
set high = "$&high"
set code = 0
set below = 0
set above = 1
* steps: the five bits, then code + 1 (-1) against the code, then the choice (0)
foreach step 16 8 4 2 1 -1 0
  if $step < 0
    let trial = $code + 1
  else
    let trial = $code + $step
  end
  set trial = "$&trial"
  if $trial <= 31
    let b0 = $high * ($trial % 2)
    let b1 = $high * (floor($trial / 2) % 2)
    let b2 = $high * (floor($trial / 4) % 2)
    let b3 = $high * (floor($trial / 8) % 2)
    let b4 = $high * (floor($trial / 16) % 2)
    alter vci0 dc = $&b0
    alter vci1 dc = $&b1
    alter vci2 dc = $&b2
    alter vci3 dc = $&b3
    alter vci4 dc = $&b4
    op
    let core = (@r.xdut.xanalog.xtank.rloss[i] + @r.xdut.xanalog.xtank.xrdeq.rbody[i])
    if $step < 0
      set above = "$&core"
      if ($above - 2e-3) < (2e-3 - $below)
        set code = $trial
      end
    end
    if $step > 0
      if core <= 2e-3
        set code = $trial
        set below = "$&core"
      end
    end
  end
end
let dc_code = $code
let dc_core_ma = 1e3 * (@r.xdut.xanalog.xtank.rloss[i] + @r.xdut.xanalog.xtank.xrdeq.rbody[i])
print dc_code dc_core_ma
.endc
