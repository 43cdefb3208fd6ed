* thetalin stab: Edwards-Sinsky mu from the antenna port to the mixer input, every trim code, in both gain modes,
* and at codes 0, 16 and 31 over a grid of the package's inductances

.param code=0
.include $ROOT/benches/top.inc
.include $ROOT/benches/package.spice

VDD vdd_board board {vdd}
IREF vdd_board iref 20u

* the package between the die and the board, set to the bare die (inductances and
* pad near zero) until the package runs below. The die's vss is node 0, so
* the register levels, the mixer and the output are on it, and the antenna
* and the supply are on the board's ground, node board.
XPKG ant rf_in vdd_board vdd 0 board package lvdd=1e-15 rvdd=1e-6 lvss=1e-15 rvss=1e-6 lrf=1e-15 cpad=1e-21

* ports: the antenna on the board's ground, the mixer input on the die's vss,
* with the mixer attached at port 2
VP1 ant board dc 0 ac 1 portnum 1 z0 50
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
set package_mu = 1e9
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

  * the package at codes 0, 16 and 31: nominal pad and rf_in inductance, vss inductances
  * of 0, 0.2 and 0.4 nH and vdd inductances of 0.5 and 1.5 nH, both gain modes
  set package_run = 0
  if $k = 0
    set package_run = 1
  end
  if $k = 16
    set package_run = 1
  end
  if $k = 31
    set package_run = 1
  end
  if $package_run = 1
    alter c.xpkg.cpad = 150f
    alter l.xpkg.lrf = 0.5n
    alter r.xpkg.rvdd = 0.1
    alter r.xpkg.rvss = 0.05
    foreach lvss 1e-15 0.2n 0.4n
      alter l.xpkg.lvss = $lvss
      foreach lvdd 0.5n 1.5n
        alter l.xpkg.lvdd = $lvdd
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
          echo "code $k package vss inductance $lvss vdd inductance $lvdd lg $mode: mu $mu_value"
          if $mu_value < $package_mu
            set package_mu = $mu_value
          end
          destroy all
          alter rlgh = 1e12
          alter rlgl = 1
        end
      end
    end
    alter c.xpkg.cpad = 1e-21
    alter l.xpkg.lrf = 1e-15
    alter r.xpkg.rvdd = 1e-6
    alter r.xpkg.rvss = 1e-6
    alter l.xpkg.lvss = 1e-15
    alter l.xpkg.lvdd = 1e-15
  end
end
echo "mu_min = $worst_mu"
echo "low_gain_mu_min = $low_mu"
echo "package_mu_min = $package_mu"
.endc
.end
