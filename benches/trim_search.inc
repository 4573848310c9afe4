* trimmed code: searched at 27 c and 3.3 v with the corner's process, then held at the corner's temperature and supply
.control
set tcorner = $temp
op
let vcorner = v(vdd)
set vcorner = "$&vcorner"
let vlogic = v(vddl)
set vlogic = "$&vlogic"

* the search sees the running sampler averaged, as the production trim sees it running
alterparam vdd=3.3
alterparam samp=0
alterparam averaged=1
reset
option temp=27

* stage 0 is the successive approximation, where a lag beyond 90 degrees means the cutoff is low.
* stages 1 and 2 read the straddling pair, and the nearer is kept, a tie keeping the lower code.
* the code moves by alter rather than reset, so each operating point starts from the last one.
set code = 0
set step = 32
set stage = 0
while $stage < 3
  if $stage = 0
    let try = $code + $step
  else
    let try = $code + $stage - 1
  end
  set try = "$&try"
  let rest = $try
  foreach pin 0 1 2 3 4 5
    let level = $vlogic*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    alter vt$pin dc = $&level
  end
  ac lin 1 10k 10k
  let lag = 180/pi*cph((v(outp)-v(outn))/v(d))
  let error = abs(lag + 90)
  if $stage = 0
    if lag < -90
      set code = $try
    end
    let next = floor($step/2)
    set step = "$&next"
    if $step < 1
      set stage = 1
    end
  else
    if $stage = 1
      set below = "$&error"
      set stage = 2
      if $code > 62
        set stage = 3
      end
    else
      if error < $below
        set code = $try
      end
      set stage = 3
    end
  end
end

alterparam code=$code
alterparam vdd=$vcorner
alterparam samp=1
alterparam averaged=0
reset
echo trim_code = $code
.endc
