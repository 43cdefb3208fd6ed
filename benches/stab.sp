* thetalin stab: Edwards-Sinsky mu from the antenna port to the mixer input, every trim code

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

XDUT rf_in rf_out iref atest trim0 trim1 trim2 trim3 trim4 ven ien vdd vdd 0 thetalin
XMIX rf_out 0 mixer_load

.control
set num_threads=1
set worst_mu = 1e9
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $k
  reset
  sp dec 40 0.1g 20g
  let delta = S_1_1*S_2_2 - S_1_2*S_2_1
  let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - delta*conj(S_1_1)) + mag(S_1_2*S_2_1))
  let mumin = vecmin(mu)
  set mu_value = "$&mumin"
  echo "code $k: mu $mu_value"
  if $mu_value < $worst_mu
    set worst_mu = $mu_value
  end
  destroy all
end
echo "mu_min = $worst_mu"
.endc
.end
