* thetalin stab: Edwards-Sinsky mu from the antenna port to the mixer input, every trim code, in both gain modes

.param code=0
.include $ROOT/benches/top.inc

VDD vdd 0 {vdd}
IREF vdd iref 20u

* ports, the mixer stays attached at port 2
VP1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
VP2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.include $ROOT/benches/trim_levels.inc
RVEN ven 0 1k
RIEN ien 0 1k
* lg low, then tied to vdd for the low-gain runs
RLGH vdd lg 1e12
RLGL lg 0 1

XDUT rf_in rf_out iref atest trim0 trim1 trim2 trim3 trim4 ven ien vdd lg vdd 0 thetalin
XMIX rf_out 0 mixer_load

* KLU gave every figure of this deck unchanged in about 30% less CPU (tt, 27 C)
.option klu

.control
set num_threads=1
set worst_mu = 1e9
set low_mu = 1e9
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  * the register levels are altered in place, since a reset re-reads the whole netlist for every code
  if $k = 0
    op
    let supply = v(vdd)
    set supply_value = "$&supply"
  end
  let level0 = $supply_value*(floor($k/1)-2*floor($k/2))
  let level1 = $supply_value*(floor($k/2)-2*floor($k/4))
  let level2 = $supply_value*(floor($k/4)-2*floor($k/8))
  let level3 = $supply_value*(floor($k/8)-2*floor($k/16))
  let level4 = $supply_value*(floor($k/16)-2*floor($k/32))
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  alter vt4 dc = $&level4
  foreach mode 0 1
    if $mode = 1
      alter rlgh = 1
      alter rlgl = 1e12
    end
    sp dec 40 0.1g 20g
    let delta = S_1_1*S_2_2 - S_1_2*S_2_1
    let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - delta*conj(S_1_1)) + mag(S_1_2*S_2_1))
    let mumin = vecmin(mu)
    set mu_value = "$&mumin"
    if $mode = 0
      echo "code $k: mu $mu_value"
      if $mu_value < $worst_mu
        set worst_mu = $mu_value
      end
    else
      echo "code $k low gain: mu $mu_value"
      if $mu_value < $low_mu
        set low_mu = $mu_value
      end
    end
    destroy all
  end
  alter rlgh = 1e12
  alter rlgl = 1
end
echo "mu_min = $worst_mu"
echo "low_gain_mu_min = $low_mu"
.endc
.end
