* trim code at logic levels, vddl
vt0 t0 0 {vddl*(floor(code/1)-2*floor(code/2))}
vt1 t1 0 {vddl*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vddl*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vddl*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vddl*(floor(code/16)-2*floor(code/32))}
vt5 t5 0 {vddl*(floor(code/32)-2*floor(code/64))}
