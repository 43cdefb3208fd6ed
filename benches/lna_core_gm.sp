* lna_core gm: core transconductance at 2.44 GHz, 3 mA, source grounded

.param idrain=3m vcas=0.9

* drain held at vdd, so the ac current into d is the short-circuit output current
VDRAIN d 0 {vdd}
VCAS cas 0 {vcas}

* gate bias servo on the drain current, filtered so it is open at 2.44 GHz
BSERVO servo 0 V = 0.5 + 1e5 * (idrain + i(vdrain))
RFILTER servo bias 1g
CFILTER bias 0 1
VSIG g bias dc 0 ac 1

XCORE g 0 d cas 0 lna_core

.control
set num_threads=1
op
let id_ma = -1000 * i(vdrain)
let vg = v(g)
echo "core_id_ma = $&id_ma"
echo "core_vg_v = $&vg"
ac lin 1 2.44g 2.44g
let gm_ms = 1000 * mag(i(vdrain)) / mag(v(g))
echo "core_gm_ms = $&gm_ms"
.endc
.end
