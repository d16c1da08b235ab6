ir_core loop gains by Tian's method
*------------------------------------------------------------------------------
* loops.sp   V-I, I-V and dump-line phase margins at codes 0, 128, 255
*------------------------------------------------------------------------------
.include $ROOT/spice/ir_core.spice
.param msb=0 lsbs=0 ten=0
.param avi=0 bvi=0 aiv=0 biv=0 adp=0 bdp=0

* supplies, references and solver
.include $ROOT/benches/front.inc
Vpd   pds  0  0
Rpd   pds  pd    200
Vten  tens 0  {ten*vdd}
Rten  tens tben  200
V7    s7   0  {msb*vdd}
V6    s6   0  {lsbs*vdd}
R7    s7   c7  200
R6    s6   c6  200
R5    s6   c5  200
R4    s6   c4  200
R3    s6   c3  200
R2    s6   c2  200
R1    s6   c1  200
R0    s6   c0  200

* core, opened at the three sense inputs
Xdut  c7 c6 c5 c4 c3 c2 c1 c0 pd tben ibias vref out tbus
+     sr vif sum ivn dump dps vdd 0  ir_core_open

* probes
Vpvi  sr   vif  dc 0  ac {avi}
Ipvi  0    sr   dc 0  ac {bvi}
Vpiv  sum  ivn  dc 0  ac {aiv}
Ipiv  0    sum  dc 0  ac {biv}
Vpdp  dump dps  dc 0  ac {adp}
Ipdp  0    dump dc 0  ac {bdp}

* loads
Cout  out  0  2p
Ctb   tbus 0  10p
Rtb   tbus 0  1meg

.control
set num_threads=1
set pm0 = 999
set pm1 = 999
set pm2 = 999
set bad = 0

foreach code 0 128 255
  foreach bus 0 1
    alterparam ten = $bus
    if $code eq 0
      alterparam msb = 0
      alterparam lsbs = 0
    end
    if $code eq 128
      alterparam msb = 1
      alterparam lsbs = 0
    end
    if $code eq 255
      alterparam msb = 1
      alterparam lsbs = 1
    end

    foreach loop 0 1 2
      * names of the probe and its nodes
      if $loop eq 0
        set name = vi
        set xn = sr
        set yn = vif
      end
      if $loop eq 1
        set name = iv
        set xn = sum
        set yn = ivn
      end
      if $loop eq 2
        set name = dp
        set xn = dump
        set yn = dps
      end

      * voltage injection
      alterparam a$name = 1
      alterparam b$name = 0
      reset
      ac dec 20 1k 1g
      let tv = -v($xn) / v($yn)
      set first = $curplot

      * current injection
      alterparam a$name = 0
      alterparam b$name = 1
      reset
      ac dec 20 1k 1g
      alterparam b$name = 0
      let ip = i(vp$name)
      let ti = (1 + ip) / ip
      let tv = {$first}.tv
      let loopgain = (tv * ti - 1) / (tv + ti + 2)
      let gdb = db(loopgain)
      let phd = 180 / pi * cph(loopgain)

      * crossover
      * A failed meas leaves the figure of the loop before, so each one is
      * cleared first and a phase that stays cleared is an error.
      let fc = -1
      let phc = 999
      let pm = -999
      meas ac fc when gdb=0 fall=1
      if (fc gt 0) and (gdb[0] gt 20)
        meas ac phc find phd when gdb=0 fall=1
      end
      if (fc gt 0) and (gdb[0] gt 20) and (phc lt 999)
        let pm = 180 + phc
        echo "loop $name code $code bus $bus: crossover $&fc Hz, margin $&pm deg"
        if $loop eq 0
          if pm lt $pm0
            set pm0 = "$&pm"
          end
        end
        if $loop eq 1
          if pm lt $pm1
            set pm1 = "$&pm"
          end
        end
        if $loop eq 2
          if pm lt $pm2
            set pm2 = "$&pm"
          end
        end
      else
        echo "loops_error: loop $name code $code bus $bus has no unity-gain crossing or phase"
        set bad = 1
      end
    end
  end
end

* a missing loop leaves no figure
if $bad eq 0
  echo "vi_pm_deg = $pm0"
  echo "iv_pm_deg = $pm1"
  echo "dump_pm_deg = $pm2"
end
.endc
.end
