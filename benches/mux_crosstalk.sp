* SUCRE mux_crosstalk: isolation at 1 MHz of the parked PMUTs from the RX bus, against the active one
.param vdd=1.8 vdd5=5
.param active=0

vdd18 vdd18 0 {vdd}
vdd5 vdd5 0 {vdd5}
vss vss 0 0

* active core in receive, the others parked, through kit buffers
.param rx0={active == 0 ? vdd : 0} rx1={active == 1 ? vdd : 0}
.param rx2={active == 2 ? vdd : 0} rx3={active == 3 ? vdd : 0}
vshunt shunt_src 0 0
vwell well_src 0 {vdd}
vdis dis_src 0 {vdd}
vchg chg_src 0 0
vrx0 rx_src0 0 {rx0}
vrx1 rx_src1 0 {rx1}
vrx2 rx_src2 0 {rx2}
vrx3 rx_src3 0 {rx3}
xbuf_shunt0 shunt_src vss vss vdd18 vdd18 shunt_on0 sky130_fd_sc_hd__buf_2
xbuf_rx0 rx_src0 vss vss vdd18 vdd18 rx_on0 sky130_fd_sc_hd__buf_2
xbuf_well0 well_src vss vss vdd18 vdd18 well_rx0 sky130_fd_sc_hd__buf_2
xbuf_dis0 dis_src vss vss vdd18 vdd18 boot_dis0 sky130_fd_sc_hd__buf_2
xbuf_chg0 chg_src vss vss vdd18 vdd18 boot_chg0 sky130_fd_sc_hd__buf_2
xbuf_shunt1 shunt_src vss vss vdd18 vdd18 shunt_on1 sky130_fd_sc_hd__buf_2
xbuf_rx1 rx_src1 vss vss vdd18 vdd18 rx_on1 sky130_fd_sc_hd__buf_2
xbuf_well1 well_src vss vss vdd18 vdd18 well_rx1 sky130_fd_sc_hd__buf_2
xbuf_dis1 dis_src vss vss vdd18 vdd18 boot_dis1 sky130_fd_sc_hd__buf_2
xbuf_chg1 chg_src vss vss vdd18 vdd18 boot_chg1 sky130_fd_sc_hd__buf_2
xbuf_shunt2 shunt_src vss vss vdd18 vdd18 shunt_on2 sky130_fd_sc_hd__buf_2
xbuf_rx2 rx_src2 vss vss vdd18 vdd18 rx_on2 sky130_fd_sc_hd__buf_2
xbuf_well2 well_src vss vss vdd18 vdd18 well_rx2 sky130_fd_sc_hd__buf_2
xbuf_dis2 dis_src vss vss vdd18 vdd18 boot_dis2 sky130_fd_sc_hd__buf_2
xbuf_chg2 chg_src vss vss vdd18 vdd18 boot_chg2 sky130_fd_sc_hd__buf_2
xbuf_shunt3 shunt_src vss vss vdd18 vdd18 shunt_on3 sky130_fd_sc_hd__buf_2
xbuf_rx3 rx_src3 vss vss vdd18 vdd18 rx_on3 sky130_fd_sc_hd__buf_2
xbuf_well3 well_src vss vss vdd18 vdd18 well_rx3 sky130_fd_sc_hd__buf_2
xbuf_dis3 dis_src vss vss vdd18 vdd18 boot_dis3 sky130_fd_sc_hd__buf_2
xbuf_chg3 chg_src vss vss vdd18 vdd18 boot_chg3 sky130_fd_sc_hd__buf_2

* idle pulser
rsource_p 0 txp 50
rsource_n 0 txn 50

xdut txp txn pmut0p pmut0n pmut1p pmut1n pmut2p pmut2n pmut3p pmut3n rxp rxn
+ shunt_on0 rx_on0 well_rx0 boot_dis0 boot_chg0 shunt_on1 rx_on1 well_rx1 boot_dis1 boot_chg1
+ shunt_on2 rx_on2 well_rx2 boot_dis2 boot_chg2 shunt_on3 rx_on3 well_rx3 boot_dis3 boot_chg3
+ pmut_low_p0 pmut_low_n0 pmut_low_p1 pmut_low_n1 pmut_low_p2 pmut_low_n2 pmut_low_p3 pmut_low_n3
+ vdd18 vdd5 vss sucre_mux4
.include cells/sucre_core.spice
.include cells/sucre_mux4.spice

* Each PMUT electrode receives as a source in series with its own impedance. Only the driven
* one gets an AC magnitude, the others sit at ground through their PMUT.
xpmut0p pmut0p drive0p pmut_electrode
xpmut0n pmut0n drive0n pmut_electrode
xpmut1p pmut1p drive1p pmut_electrode
xpmut1n pmut1n drive1n pmut_electrode
xpmut2p pmut2p drive2p pmut_electrode
xpmut2n pmut2n drive2n pmut_electrode
xpmut3p pmut3p drive3p pmut_electrode
xpmut3n pmut3n drive3n pmut_electrode
vdrive0p drive0p 0 dc 0 ac 0
vdrive0n drive0n 0 dc 0 ac 0
vdrive1p drive1p 0 dc 0 ac 0
vdrive1n drive1n 0 dc 0 ac 0
vdrive2p drive2p 0 dc 0 ac 0
vdrive2n drive2n 0 dc 0 ac 0
vdrive3p drive3p 0 dc 0 ac 0
vdrive3n drive3n 0 dc 0 ac 0
xfront_p rxp vss front_end
xfront_n rxn vss front_end
.include benches/board.spice

* sequencer inputs
clow_p0 pmut_low_p0 0 5f
clow_n0 pmut_low_n0 0 5f
clow_p1 pmut_low_p1 0 5f
clow_n1 pmut_low_n1 0 5f
clow_p2 pmut_low_p2 0 5f
clow_n2 pmut_low_n2 0 5f
clow_p3 pmut_low_p3 0 5f
clow_n3 pmut_low_n3 0 5f

* The level shifters are latches, so each core's gates are read from the operating point
* before its AC runs, and a core whose gates are off their state prints no figure. So does a
* supply current of more than 100 uA, which is the mark of the release resistor model's false
* solution at hundreds of volts. Every AC
* run solves the same circuit from the same start, so it lands on that operating point again.
.csparam vdd5_level={vdd5}
.control
set worst = 1000
set faults = 0
foreach core 0 1 2 3
  alterparam active=$core
  reset
  op

  let high = vdd5_level - 0.1
  set wrong = 0
  foreach other 0 1 2 3
    let series = v(xdut.xcore{$other}.rx_gate)
    let shunt = v(xdut.xcore{$other}.shunt_gate)
    let well = v(xdut.xcore{$other}.well_gate)
    echo "active core $core, core $other gates: series $&series, shunt $&shunt, well $&well"
    if (shunt > 0.1) | (well < high)
      set wrong = 1
    end
    if ($other = $core) & (series < high)
      set wrong = 1
    end
    if ($other <> $core) & (series > 0.1)
      set wrong = 1
    end
  end

  let supply = abs(i(vdd18)) + abs(i(vdd5))
  echo "active core $core, supply current $&supply A"
  if supply > 100u
    set wrong = 1
  end

  if $wrong = 1
    echo "mux_crosstalk: with core $core active a core's gates or the supply current are off their state at the operating point"
    set faults = 1
  else
    set own_p = 0
    set own_n = 0
    set parked_p = 0
    set parked_n = 0
    foreach driven 0 1 2 3
      set source = vdrive{$driven}p
      alter @{$source}[acmag] = 1
      ac lin 1 1meg 1meg
      alter @{$source}[acmag] = 0
      let response_p = mag(v(rxp))
      let response_n = mag(v(rxn))
      if $driven = $core
        set own_p = "$&response_p"
      else
        if response_p > $parked_p
          set parked_p = "$&response_p"
        end
        if response_n > $parked_n
          set parked_n = "$&response_n"
        end
      end

      set source = vdrive{$driven}n
      alter @{$source}[acmag] = 1
      ac lin 1 1meg 1meg
      alter @{$source}[acmag] = 0
      let response_p = mag(v(rxp))
      let response_n = mag(v(rxn))
      if $driven = $core
        set own_n = "$&response_n"
      else
        if response_p > $parked_p
          set parked_p = "$&response_p"
        end
        if response_n > $parked_n
          set parked_n = "$&response_n"
        end
      end
    end

    let isolation_p = 20 * log10($own_p / $parked_p)
    let isolation_n = 20 * log10($own_n / $parked_n)
    let isolation = isolation_p
    if isolation_n < isolation_p
      let isolation = isolation_n
    end
    echo "core $core: own response $own_p (p) $own_n (n), worst parked $parked_p (p) $parked_n (n)"
    echo "isolation{$core}_db = $&isolation"
    if isolation < $worst
      set worst = "$&isolation"
    end
  end
end

if $faults = 0
  echo "isolation_db = $worst"
end
.endc
.end
