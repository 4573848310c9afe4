* trimmed code: searched at 27 c and 3.3 v with the corner's process, then held at the corner's temperature and supply
.control
set tcorner = $temp
op
let vcorner = v(vdd)
set vcorner = "$&vcorner"

alterparam vdd=3.3
reset
option temp=27

* successive approximation, a lag beyond 90 degrees means the cutoff is low
set code = 0
set bit = 32
while $bit >= 1
  let try = $code + $bit
  set try = "$&try"
  alterparam code=$try
  reset
  option temp=27
  ac lin 1 10k 10k
  let lag = 180/pi*cph((v(outp)-v(outn))/v(d))
  if lag < -90
    set code = $try
  end
  let next = floor($bit/2)
  set bit = "$&next"
end

* nearer of the straddling pair, a tie keeps the lower code
alterparam code=$code
reset
option temp=27
ac lin 1 10k 10k
let below = abs(180/pi*cph((v(outp)-v(outn))/v(d))+90)
set below = "$&below"
if $code < 63
  let upper = $code + 1
  set upper = "$&upper"
  alterparam code=$upper
  reset
  option temp=27
  ac lin 1 10k 10k
  let above = abs(180/pi*cph((v(outp)-v(outn))/v(d))+90)
  if above < $below
    set code = $upper
  end
end

alterparam code=$code
alterparam vdd=$vcorner
reset
option temp=$tcorner
echo trim_code = $code
.endc
