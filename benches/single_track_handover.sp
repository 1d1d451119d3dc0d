wu_srst single-track hand-over through three wu_stfb_buf stages
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2

* Receiver stage, the schematic with its kit devices as subcircuits. Sign-off simulates this copy as long as
* wu_stfb_buf is no cell of its configuration, and its own netlist once it is.
.SUBCKT wu_stfb_buf L0 L1 R0 R1 RESET_B VDD VSS
* rail 0: N stack of L0, B and RESET_B onto the state node S0
XN00 S0 L0 s0a VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN01 s0a B s0b VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN02 s0b RESET_B VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
* S0 restored by B, forced high in reset, held by a staticizer
XP00 S0 B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP01 S0 RESET_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP02 SN0 S0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XN03 SN0 S0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP03 S0 SN0 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
* output driver, clear in reset, the rail keeper
XP04 R0 S0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP05 R0 S0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP09 R0 S0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN04 R0 RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP06 RN0 R0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XN05 RN0 R0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP07 R0 RN0 VDD VDD sg13_lv_pmos w=0.15u l=0.4u ng=1
XN06 R0 RN0 VSS VSS sg13_lv_nmos w=0.15u l=0.4u ng=1
* acknowledge pull-down on the input rail
XN07 L0 A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
* rail 1: N stack of L1, B and RESET_B onto the state node S1
XN10 S1 L1 s1a VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN11 s1a B s1b VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN12 s1b RESET_B VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
* S1 restored by B, forced high in reset, held by a staticizer
XP10 S1 B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP11 S1 RESET_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP12 SN1 S1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XN13 SN1 S1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP13 S1 SN1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
* output driver, clear in reset, the rail keeper
XP14 R1 S1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP15 R1 S1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP19 R1 S1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN14 R1 RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP16 RN1 R1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XN15 RN1 R1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP17 R1 RN1 VDD VDD sg13_lv_pmos w=0.15u l=0.4u ng=1
XN16 R1 RN1 VSS VSS sg13_lv_nmos w=0.15u l=0.4u ng=1
* acknowledge pull-down on the input rail
XN17 L1 A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
* right completion detector: balanced NOR of the output rails gives B
XPB0 b0 R0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPB1 B R1 b0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPB2 b1 R1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPB3 B R0 b1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB0 B R0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNB1 B R1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* state completion detector: balanced NAND of the state nodes gives the acknowledge A
XPA0 A S0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPA1 A S1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XNA0 A S0 a0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XNA1 a0 S1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XNA2 A S1 a1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XNA3 a1 S0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* reset inverter
XPR RST RESET_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNR RST RESET_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ENDS

* Supply, and the rail keeper's sense inverter self-biased at its trip point
vdd vdd 0 {vdd}
xtripp trip trip vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtripn trip trip 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

* Converter, receiver and two more stages
xdut ack d r0 r1 req reset_b vdd 0 wu_srst
xreceiver r0 r1 first0 first1 reset_b vdd 0 wu_stfb_buf
xsecond first0 first1 second0 second1 reset_b vdd 0 wu_stfb_buf
xthird second0 second1 out0 out1 reset_b vdd 0 wu_stfb_buf

* Sink: each output rail drains through a resistor, so every token is taken and shows as a pulse
rsink0 out0 0 10k
rsink1 out1 0 10k

* Converter rails: 2 fF of wire, and 18 fF more while heavy is high
cwire0 r0 0 2f
cwire1 r1 0 2f
sheavy0 r0 extra0 heavy 0 loadswitch
sheavy1 r1 extra1 heavy 0 loadswitch
cextra0 extra0 0 18f
cextra1 extra1 0 18f
.model loadswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* Stage rails: the least load after the receiver, so that its pulse is the shortest
cfirst0 first0 0 2f
cfirst1 first1 0 2f
csecond0 second0 0 20f
csecond1 second1 0 20f
cout0 out0 0 2f
cout1 out1 0 2f

* Schedule of 21 requests: go, the token value, the 20-80% times of REQ in ns, the load and the reset window
vgo go 0 pwl(0 0 2n 0 2.001n 1 3n 1 3.001n 0 4n 0 4.001n 1 5n 1 5.001n 0 6n 0 6.001n 1 7n 1 7.001n 0
+ 12n 0 12.001n 1 13n 1 13.001n 0 18n 0 18.001n 1 23n 1 23.001n 0 24n 0 24.001n 1 29n 1 29.001n 0
+ 30n 0 30.001n 1 35n 1 35.001n 0 40n 0 40.001n 1 45n 1 45.001n 0 50n 0 50.001n 1 51n 1 51.001n 0
+ 52n 0 52.001n 1 53n 1 53.001n 0 54n 0 54.001n 1 55n 1 55.001n 0 60n 0 60.001n 1 61n 1 61.001n 0
+ 66n 0 66.001n 1 71n 1 71.001n 0 72n 0 72.001n 1 77n 1 77.001n 0 78n 0 78.001n 1 83n 1 83.001n 0
+ 88n 0 88.001n 1 93n 1 93.001n 0 98n 0 98.001n 1 99n 1 99.001n 0 101n 0 101.001n 1 106n 1 106.001n 0
+ 111n 0 111.001n 1 112n 1 112.001n 0 113n 0 113.001n 1 114n 1 114.001n 0 119n 0 119.001n 1 124n 1 124.001n 0)
vvalue value 0 pwl(0 0 3n 0 3.001n 1 7n 1 7.001n 0 13n 0 13.001n 1 23n 1 23.001n 0 35n 0 35.001n 1
+ 51n 1 51.001n 0 55n 0 55.001n 1 61n 1 61.001n 0 71n 0 71.001n 1 83n 1 83.001n 0 93n 0 93.001n 1
+ 99n 1 99.001n 0 106n 0 106.001n 1 114n 1 114.001n 0)
vrise rise 0 pwl(0 0.0186 13n 0.0186 13.001n 2.5074 45n 2.5074 45.001n 0.0186 61n 0.0186 61.001n 2.5074
+ 93n 2.5074 93.001n 0.0186 99n 0.0186 99.001n 2.5074 106n 2.5074 106.001n 0.0186 114n 0.0186 114.001n 2.5074)
vfall fall 0 pwl(0 0.0186 6n 0.0186 6.001n 2.5074 18n 2.5074 18.001n 0.0186 30n 0.0186 30.001n 2.5074
+ 50n 2.5074 50.001n 0.0186 54n 0.0186 54.001n 2.5074 66n 2.5074 66.001n 0.0186 78n 0.0186 78.001n 2.5074
+ 98n 2.5074 98.001n 0.0186 101n 0.0186 101.001n 2.5074 111n 2.5074 111.001n 0.0186 113n 0.0186
+ 113.001n 2.5074 119n 2.5074 119.001n 0.0186)
vheavy heavy 0 pwl(0 0 49.5n 0 49.501n 1)
vwindow window 0 pwl(0 0 97.99n 0 97.991n 1 100n 1 100.001n 0)
vpower power 0 pwl(0 0 1n 0 1.05n 1)

* Sender state: a C-element of go and the inverse of ACK, cleared in reset
bwant 0 want i = 10m * ((v(go) > 0.5 && v(ack) < {vdd/2} && v(reset_b) > {vdd/2}) * (1 - v(want))
+ - ((v(go) < 0.5 && v(ack) > {vdd/2}) || v(reset_b) < {vdd/2}) * v(want))
cwant want 0 10f
rwant want 0 1e12

* REQ at a constant slope, so that its 20-80% time is 0.6 of the ramp
bramp 0 ramp i = 1p * {vdd} / (1e-9 * (v(want) > 0.5 ? v(rise) : v(fall)) / 0.6)
+ * max(-1, min(1, ({vdd} * (v(want) > 0.5) - v(ramp)) / {0.01 * vdd}))
cramp ramp 0 1p
rramp ramp 0 1e12
ereq req 0 ramp 0 1

* D moves to the next value only while want is low, at the slope of the REQ fall
bdata 0 data i = 1p * {vdd} / (1e-9 * v(fall) / 0.6) * (v(want) < 0.5)
+ * max(-1, min(1, ({vdd} * v(value) - v(data)) / {0.01 * vdd}))
cdata data 0 1p
rdata data 0 1e12
ed d 0 data 0 1

* Reset at power-up, and in the window as soon as the receiver acknowledges. The fixed time of 98.8 ns
* asserts it anyway if the receiver never does, so that the requests after the release are always run.
bcut 0 cut i = 10m * ((v(window) > 0.5 && (v(xreceiver.a) > {vdd/2} || time > 98.8n)) * (1 - v(cut))
+ - (v(window) < 0.5) * v(cut))
ccut cut 0 10f
rcut cut 0 1e12
breset reset_b 0 v = {vdd} * v(power) * (1 - v(cut))

.control
* The 20 ps step limit keeps the hand-over within about 10 ps of a 2 ps run. With ngspice's own step
* control alone, the converter's rail rises about 100 ps late.
tran 20p 126n

* Waveforms
let stamp = time
let points = length(stamp)
let supply = mean(v(vdd))
let half = supply / 2
let trippoint = mean(v(trip))
let request = v(go)
let token = v(value)
let reset = v(window)
let load = v(heavy)
let clear = v(reset_b)
let acknowledge = v(xreceiver.a)
let rail0 = v(r0)
let rail1 = v(r1)
let sink0 = v(out0)
let sink1 = v(out1)

* Steps with an edge or inside a pulse, so that the pass below skips the quiet ones
let busy = (request[0, points - 2] lt 0.5) * (request[1, points - 1] ge 0.5)
let busy = busy + (reset[0, points - 2] ge 0.5) * (reset[1, points - 1] lt 0.5)
let busy = busy + (clear[0, points - 2] ge half) * (clear[1, points - 1] lt half)
let busy = busy + (sink0[0, points - 2] lt half) * (sink0[1, points - 1] ge half)
let busy = busy + (sink1[0, points - 2] lt half) * (sink1[1, points - 1] ge half)
let busy = busy + (acknowledge[0, points - 2] ge half) + (acknowledge[1, points - 1] ge half)

* Token lists
let room = 64
let sent_before = vector(room) * 0
let sent_after = vector(room) * 0
let got_before = vector(room) * 0
let got_after = vector(room) * 0
let nsent_before = 0
let nsent_after = 0
let ngot_before = 0
let ngot_after = 0
let nflight = 0
let flight = 0
let released = 0
let asserted = -1

* Pulse state
let inside = 0
let pulses = 0
let highest_low = -1
let carried = 0
let lowest = 0
let counted = 0

* One pass over the busy steps
let j = 0
while j lt points - 1
  if busy[j] gt 0
    let i = j + 1

    * Requests by the schedule: before the reset window, in it, or after the release
    if reset[j] ge 0.5 and reset[i] lt 0.5
      let released = 1
    end
    if clear[j] ge half and clear[i] lt half
      let asserted = stamp[i] * 1e9
    end
    if request[j] lt 0.5 and request[i] ge 0.5
      if reset[i] ge 0.5
        let flight = token[i]
        let nflight = nflight + 1
      else
        if released eq 0
          if nsent_before lt room
            let sent_before[nsent_before] = token[i]
          end
          let nsent_before = nsent_before + 1
        else
          if nsent_after lt room
            let sent_after[nsent_after] = token[i]
          end
          let nsent_after = nsent_after + 1
        end
      end
    end

    * Tokens at the sink, 2 for both rails at once
    let arrived = -1
    if sink0[j] lt half and sink0[i] ge half
      let arrived = 0
    end
    if sink1[j] lt half and sink1[i] ge half
      let arrived = 1 + (arrived eq 0)
    end
    if arrived ge 0
      if released eq 0
        if ngot_before lt room
          let got_before[ngot_before] = arrived
        end
        let ngot_before = ngot_before + 1
      else
        if ngot_after lt room
          let got_after[ngot_after] = arrived
        end
        let ngot_after = ngot_after + 1
      end
    end

    * Receiver acknowledge pulses on the converter's rails
    if inside eq 0
      if acknowledge[j] lt half and acknowledge[i] ge half
        let inside = 1
        let carried = rail1[i] gt rail0[i]
        let lowest = carried * rail1[i] + (1 - carried) * rail0[i]
        let counted = (load[i] ge 0.5) * (clear[i] ge half)
      end
    else
      let level = carried * rail1[i] + (1 - carried) * rail0[i]
      if level lt lowest
        let lowest = level
      end
      if clear[i] lt half
        let counted = 0
      end
      if acknowledge[i] lt half
        let inside = 0
        if counted eq 1
          let pulses = pulses + 1
          if lowest gt highest_low
            let highest_low = lowest
          end
        end
      end
    end
  end
  let j = j + 1
end

* Score the tokens before the release; the one in flight may arrive once, last
let errors = abs(ngot_before - nsent_before)
let k = 0
while k lt nsent_before and k lt ngot_before and k lt room
  if got_before[k] ne sent_before[k]
    let errors = errors + 1
  end
  let k = k + 1
end
if nflight eq 1 and ngot_before eq nsent_before + 1 and nsent_before lt room
  if got_before[nsent_before] eq flight
    let errors = errors - 1
  end
end
if nflight ne 1
  let errors = errors + 1
  echo "the reset window holds $&nflight requests instead of one"
end

* Score the tokens after the release
let errors = errors + abs(ngot_after - nsent_after)
let k = 0
while k lt nsent_after and k lt ngot_after and k lt room
  if got_after[k] ne sent_after[k]
    let errors = errors + 1
  end
  let k = k + 1
end
echo "reset asserted at $&asserted ns"
echo "requests $&nsent_before before the reset, $&nflight in flight, $&nsent_after after; tokens $&ngot_before before the release, $&ngot_after after"
echo "token_errors = $&errors"

* Least margin under the greatest load
if pulses gt 0
  let margin = 100 * (trippoint - highest_low) / supply
  echo "trip point $&trippoint V, highest rail $&highest_low V over $&pulses pulses"
  echo "margin_pct_vdd = $&margin"
else
  echo "no acknowledge pulse with the greatest load, so there is no margin"
end
.endc
.end
