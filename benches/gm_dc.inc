.control
set num_threads=1
op
let vcm_v = v(vcm)
let vtune_v = v(vtune)
let vaux_v = v(vauxd)
let vaux_over_vtune = v(vauxd) - v(vtune)
print vcm_v vtune_v vaux_v vaux_over_vtune
let cut = v(vdd) - v(vauxd)
set cut = "$&cut"

* auxiliary on and cut off at the trimmed code, then the trim range's ends with it on
foreach case 1 2 3 4
  if $case = 2
    alter vauxcut dc = $cut
  end
  if $case = 3
    alter vauxcut dc = 0
    alter vtap dc = $tune0
    alter vatap dc = $aux0
  end
  if $case = 4
    alter vtap dc = $tune63
    alter vatap dc = $aux63
  end
.include $ROOT/benches/gm_fit.inc
end

let gm_us = 1e6*$g1_1
let g3_on = $g3_1
let g3_off = $g3_2
let cubic_ratio = abs($g3_1)/abs($g3_2)
let hd3_dbc = 20*log10(abs($g3_1)*0.25/(4*$g1_1))
let hd3_off_dbc = 20*log10(abs($g3_2)*0.25/(4*$g1_2))
let gm_code0_us = 1e6*$g1_3
let gm_code63_us = 1e6*$g1_4
print gm_us g3_on g3_off cubic_ratio hd3_dbc hd3_off_dbc gm_code0_us gm_code63_us
.endc
