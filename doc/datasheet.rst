Datasheet
=========

mahclk is the sampling-clock synthesizer IP of a reconfigurable oversampled ADC. It is an integer-N
charge-pump PLL that multiplies a 250 MHz reference by M = 16 + S (S = 0 to 8) in a three-stage inverter
ring running at 4.0 to 6.0 GHz, divides the ring by 2, 3 or 4, and delivers four non-overlapping sampling
phases of 1.0 to 3.0 GHz into 100 fF each. It is designed on the ASAP7 FinFETs for one supply of 0.7
V ± 5 % from -40 to 125 °C. The analog part is a set of pre-layout schematics with ideal resistors and
capacitors and estimated wire loads. Every device is LVT except the ring's three varactors, which are
SLVT. A synthesisable SystemVerilog controller, clocked by the reference, calibrates the loop, detects
lock, watches the reference and is reached through an APB3 register port.

Design
------

The loop keeps its bandwidth in every corner and mode. The pump current is referenced to a resistor of
the same kind as the filter's R1, so Icp·R1 holds over the ±20 % spread of the passives, and the
controller sets the pump's 4-bit trim (Icp = ILSB·(8 + trim)) from the ring's gain, which it counts at
two presets about VMID. After lock a slow tracking path integrates vctrl - VMID onto a hold capacitor and
moves the footer that regulates the ring's ground. The loop therefore stays at VMID, where its gain was
trimmed, while supply and temperature drift, and it keeps the band that it chose at start-up.

The ring runs from a regulated rail. Its stages, its taps and the gates of its band switches draw from
vreg, and only its level shift and output drivers from vdd. The bias block regulates the top of its
preset ladder from a reference core that does not follow vdd, and the ring regulator holds vreg at that
top. VMID, the other presets and the pump's reference are shares of the same top, so the varactors' bias,
vctrl and the stages' high level move together, and none of them with vdd. Every stage rises to vreg, so
the varactors, which invert from the stage's high level, keep their C-V step where the presets put it.

::

     ref ─►┌─────┐ up  ┌──────┐ icp ┌─────────┐ vctrl ┌──────────────┐ ring ┌─────────┐ fout ┌────────────┐ ┌────────┐ phi1 phi2
           │ pfd ├────►│  cp  ├────►│   lf    ├───┬──►│ ring, 3 inv  ├──┬──►│ postdiv ├─────►│ nonoverlap ├►│ clkbuf ├─► phi1d phi2d
      fb ─►│ win ├────►│ trim │     │ R1 C1 C2│   │   │ varactor+bank│  │   │ /2 /3 /4│      └────────────┘ └────────┘ 100 fF each
       ▲   └──┬──┘ dn  └──▲───┘     └──▲──────┘   │   └──────▲───────┘  │   └─────────┘
       │      │ early, late            │ presets  │  ┌───────┴┐ vtrack  │
       │  ┌───┴─┐         │            │          └─►│ track  │ footer  │
       │  │bias ├─────────┴────────────┴────────────►│ ∫ vmid │         ▼
       │  └─────┘                                    └────────┘   ┌──────────┐   ┌─────────┐
       │                                                      pre ┌─┤prescaler │──►│ swallow │ S = 0..8
       │                                                          │ │ 2/3 TSPC │◄──│ progcnt │ /8
       │                                    calcnt (12 bit) ◄─────┘ └──────────┘   └────┬────┘
       └─────────────────────────────────────── fb = ring / (16 + S) ◄──────────────────┘

The analog top (spice/pll.sp) instantiates one subcircuit a block, each with vdd and vss as its first two
pins.

===================  =============  ====================================================================================================
Block                Schematic      Contents
===================  =============  ====================================================================================================
Detector             pfd.sp         two resettable flops and an AND gate, with the early and late flags of the lock window
Pump                 cp.sp          current-steering legs of 8 + trim units, transmission gate on the down path to match the up path's
                                    delay
Filter               lf.sp          R1 in series with C1, C2 to ground, and the switch that holds vctrl and C1 at the selected preset
Bias                 bias.sp        reference core, preset ladder regulated from it, pump reference current, VMID, the tracker's
                                    preset, the ring regulator's reference and bias, start-up and power-down
Ring regulator       ldo.sp         vreg for the ring: NMOS input pair on shunted diode loads, 300-fin pass mirrored from a diode,
                                    100 pF on vreg, integrating slow path, filtered reference
Tracker              track.sp       transconductor that integrates vctrl - VMID onto its hold capacitor (vtrack)
Ring                 ring.sp        three inverters on vreg over an NMOS footer driven by vtrack, MOS varactors on vctrl, 6-bit
                                    binary capacitor bank with its switch gates driven from vreg, level shift and drivers on vdd
Prescaler            prescaler.sp   TSPC 2/3
Swallow counter      swallow.sp     4 bits, holds 0 to 8
Program counter      progcnt.sp     /8 with end-of-count reset, its output is fb
Calibration counter  calcnt.sp      12-bit ripple counter of prescaler pulses, counting while cnt_en is high
Post-divider         postdiv.sp     /2 at 50 %, /3 and /4, enable retimed in its own clock domain
Phase generator      nonoverlap.sp  cross-coupled NOR pair with delay lines, giving phi1, phi2 and the delayed phi1d, phi2d
Buffer tree          clkbuf.sp      tapered buffers, one a phase, into 100 fF
===================  =============  ====================================================================================================

The design values below are those of the schematics and the RTL. Every resistor and capacitor moves by
+20 % at ss_hot and by -20 % at ff_cold.

========================  =================================================================  ====================
Item                      Nominal                                                            File
========================  =================================================================  ====================
R1, C1, C2                5 kΩ, 17 pF, 0.85 pF                                               lf.sp
Tracker hold capacitor    40 pF                                                              track.sp
Ladder top                vfb (0.612 of the top) held at the reference core's voltage        bias.sp
Pump unit current         ILSB = 0.15·top / rref, rref = 16.3 kΩ                             bias.sp
Pump current              Icp = ILSB·(8 + trim), trim 0 to 15                                cp.sp
Presets                   VLO 0.28, VMID 0.415, gain tap 0.475, VHI 0.565 of the top         bias.sp
Ring regulator            vreg = vref / 0.825, 300-fin pass, 100 pF, reference 50 kΩ, 3 pF   ldo.sp
Bias-settle state         256 reference cycles (BIAS_CYCLES)                                 rtl/mahclk_seq.sv
Trim constant             TARGET = 596 (TRIM_TARGET)                                         rtl/mahclk_ctrl.sv
========================  =================================================================  ====================

The gain tap lies 0.06 of the top above VMID. The pump's unit current and the gain step are then in the
ratio that they had when both were shares of vdd (ILSB·R1 = 0.046 of the top against a step of 0.06,
0.0385 of vdd against 0.05 before), so the loop gain after trim and the TARGET register are unchanged.

Regulated rail
~~~~~~~~~~~~~~

The reference core in bias.sp is a beta multiplier in weak inversion. It runs from the ladder's own
regulated top, so its supply sensitivity is multiplied by that of the ladder's loop. Its resistance is
part passive (rc, 11.25 kΩ) and part a long LVT device in triode with its gate on the top (nr, about a
third of the core's drop at tt), so the core current (4.5 µA at tt, high for the core's noise at vreg)
follows the passive spread less than 1/R. That current flows through rt (15 kΩ, a passive ratio to rc)
into a diode in weak inversion, and the core voltage is the sum: the drop on rt rises with temperature as
the diode falls, and at low R it falls by about as much as the diode rises. An error amplifier holds the
ladder's feedback tap (vfb, 0.612 of the top) at the core voltage through a 384-fin PMOS pass from vdd,
with 3 pF from its gate to vdd. In the ring bench of [O] bias and the ring regulator with a 0.15 mA load
put vreg, which is the ladder's top, at 0.5799, 0.5824 and 0.5729 V at tt, ss_hot and ff_cold, and
between 0.5559 and 0.5975 V at the ends of supply (0.665 and 0.735 V) and temperature (-40 and 125 °C)
that its drift runs take at each process corner (schematic). The four crossings were not run in [O]. Hand
operating points of bias with the regulator (schematic, 2026-12-23) put the top between 0.553 and 0.597 V
there, and at 0.585 V at ss, 125 °C with R -20 %, against 0.643 V with the former core of a passive
resistor alone (doc/failures/supply-core-passive-spread.rst). Until the core conducts, a kick (lkick)
holds the pass on, so the top reaches its level within the bias-settle state. Every preset, the pump's
reference tap and the ring regulator's reference are taps of the same ladder.

=====  ================  ===========================================================
Tap    Share of the top  Use
=====  ================  ===========================================================
vref   0.825             reference of the ring regulator
vfb    0.612             the ladder's feedback tap
vhi    0.565             VHI
vfour  0.475             gain tap
vmid   0.415             VMID, and the reference of the regulator's slow path
vlo    0.28              VLO
vtap   0.15              pump reference, across rref
=====  ================  ===========================================================

The ring regulator (spice/ldo.sp, pins vdd, vss, pd, vref, vmid, vbn and vreg) holds vreg at vref over
0.825, which is the ladder's top, so vreg moves with neither vdd nor the ring's load. Its fast path
compares the filtered reference with 0.825 of vreg on an NMOS pair. Current sources shunt the pair's
diode loads, so each diode carries about 1 µA, and the 300-fin pass is a mirror of one of them. The gain
ahead of the pass is therefore modest and every node but vreg is fast, and the 100 pF on vreg sets the
dominant pole. The diode is referred to vdd, so up to the loop's crossover the pass gate follows vdd and
the pass current does not, and above it the output capacitor holds vreg. A slow integrating path, a PMOS
pair that compares vmid with 0.415 of vreg, adds to the diode's current and gives the loop the gain of
two stages at low frequencies. The reference reaches the pair through 50 kΩ and 3 pF, a pole near 1 MHz,
because the ladder's own loop is slow and lets its top follow vdd above a megahertz. The tail and shunt
currents are copies of the reference core's unit device (vbn), and pd holds the pass, the shunts and the
slow path off. The measured rail, its rejection, loop and start-up are given under Supply rejection.

Calibration and tracking
~~~~~~~~~~~~~~~~~~~~~~~~

The band is found by a binary search at VMID with the tracker at its preset. The calibration counter
counts prescaler pulses, eight for every fb cycle, over a window of 32 reference cycles, so a ring at
exactly M·fref gives 256. The search tries each bit of the band code from the top (code 32 first), and a
count above 256 keeps the bit under test, because a set bit adds bank capacitance and slows the ring.
After six trials both the final code and its slower neighbour have been counted, and the one nearer the
target is kept. A final code of 0 or 63 is counted again at VLO and VHI and kept only when the target
lies between those two counts. Otherwise the search has failed.

The ring's gain is then counted over 256 reference cycles at VMID and at the gain tap 0.06 of the
regulated top above it. The count difference Δc is proportional to Kv/M, and the trim is the code 0 to 15
for which (8 + trim)·Δc lies nearest the TARGET register. TARGET follows from a set crossover of 8.9 MHz.
The tap step and ILSB·R1 are both shares of the regulated top, so one value serves every corner. The
controller then returns vctrl to VMID, releases the preset, turns the pump on and waits for lock.

The tracker's preset is released when the loop closes, and the tracker starts to integrate when lock is
first asserted (see Lock detection), provided CTRL.tracking is set. It re-centres vctrl with a unity gain
of 6.9 to 45.3 kHz at M = 20 over the three corners (ring bench, [O]), well below the loop's crossover of
8 to 11 MHz. The model bench checks the loop at the ends of the tracker's reach, -21 % and +60 % of the
preset frequency at tt, -42 % and +60 % at ss_hot and -25 % and +60 % at ff_cold, each end held inside
the tracker's output range ([O]). In the ring bench a band and trim chosen at one end of supply and
temperature and run at the other must be brought back to VMID by the tracker within its range (row
drift_margin).

Lock detection
~~~~~~~~~~~~~~

The controller judges lock from two signals. The detector's early and late flags, retimed by two flops,
mark a reference cycle whose fb edge lay outside the lock window (a flagged cycle). The running
difference of reference and fb cycles, counted in the controller, shows whether the loop has slipped a
cycle.

Lock is asserted at the end of a block of 64 reference cycles in which the difference never moved, at
least 33 cycles lay inside the window, and the cycles flagged early and those flagged late differ by at
most 16. A change of the difference starts a new block at once. The last condition tells supply ripple,
which flags cycles on both sides in turn, from a frequency error, which walks the phase out of the window
on one side only. During the first acquisition after the loop closes the difference is cleared in every
flagged cycle, so a loop that closes with fb more than half a reference cycle late can lock. From the
first lock on the difference is kept through every relock, so a loop that is still slipping cannot
relock.

In lock every cycle is judged against the difference as it stood when lock was last asserted.

=========  ===================================================  =========================================
Event      Condition in lock                                    Action
=========  ===================================================  =========================================
slip       any change of the difference since the last lock     lock dropped, relock on the kept band and
                                                                trim
drift      32 flagged cycles in a row (DRIFT_CYCLES) without a  lock dropped, as for a slip
           slip
excursion  a flagged cycle that is neither                      STATUS.excursion set, nothing else
=========  ===================================================  =========================================

When lock is dropped, out_en and track_en fall and STATUS.unlock is set. A drift gates out_en at the 34th
reference edge after the first edge at which early or late is high, because of the two retiming flops and
the registered outputs. The new lock takes the difference as it then stands, so one slip is counted once.
An excursion leaves lock, the outputs and the tracker as they are, starts no relock and does not count
toward RELOCK_HOLD (see Start-up and recovery). In the logic bench a supply step of ±35 mV in lock, with
the regulated rail's pushing, left every cycle inside the window (see Supply steps and ripple).

Modes
~~~~~

MODE.s sets S, so the loop runs at M = 16 + S, and MODE.post selects the post-divider. Reset selects
S = 8 and /2, the 3.0 GHz mode. The /2, /3 and /4 outputs step by 125, 83.3 and 62.5 MHz. Each mode's
band, trim and gain after calibration are given under Electrical characteristics.

===  ====  ==========  ================  ================  ================
S    M     Ring (GHz)  post 0, /2 (GHz)  post 1, /3 (GHz)  post 2, /4 (GHz)
===  ====  ==========  ================  ================  ================
0    16    4.00        2.000             1.333             1.000
1    17    4.25        2.125             1.417             1.0625
2    18    4.50        2.250             1.500             1.125
3    19    4.75        2.375             1.583             1.1875
4    20    5.00        2.500             1.667             1.250
5    21    5.25        2.625             1.750             1.3125
6    22    5.50        2.750             1.833             1.375
7    23    5.75        2.875             1.917             1.4375
8    24    6.00        3.000             2.000             1.500
===  ====  ==========  ================  ================  ================

phi1 and phi2 are non-overlapping phases at the output rate, and phi1d and phi2d are their delayed
copies. All four are held low while out_en is low. The post-divider and the phase generator retime out_en
on their own clocks, so a change of out_en never cuts a pulse short, and the phases bench counts no
gating error at any corner ([A]).

Ports
-----

Analog top
~~~~~~~~~~

The subcircuit pll in spice/pll.sp has the pins below. Buses are written bit by bit, most significant bit
first. Every control input is driven by the controller pin in the last column.

===============  ======  ========================================================================  ====================
Pin              Dir     Meaning                                                                   Controller
===============  ======  ========================================================================  ====================
vdd              supply  0.7 V ± 5 %                                                               supply
vss              supply  ground                                                                    supply
ref              in      250 MHz reference, 2 fF wire estimate on the net                          refclk (same source)
fb               out     ring divided by M, from the program counter, 2 fF wire estimate           fbclk
early            out     dn still high a window delay after fb's edge (fb leads)                   early
late             out     up still high a window delay after the reference edge (fb lags)           late
phi1, phi2       out     sampling phases, 100 fF each with a 5 fF wire estimate                    none
phi1d, phi2d     out     delayed sampling phases, same load                                        none
cnt11 ... cnt0   out     calibration count, static once cnt_en has fallen                          cnt[11:0]
band5 ... band0  in      band code, a 1 adds bank capacitance (lower frequency)                    band[5:0]
trim3 ... trim0  in      pump trim, Icp = ILSB·(8 + trim)                                          trim[3:0]
s3 ... s0        in      swallow count 0 to 8, M = 16 + S                                          s[3:0]
post1, post0     in      0 /2, 1 /3, 2 /4, changed only while out_en is low                        post[1:0]
pump_en          in      pump enabled, loop closed                                                 pump_en
force            in      vctrl and C1 held at the preset selected by vsel                          force_en
vsel1, vsel0     in      0 VLO, 1 VMID, 2 VHI, 3 the gain tap                                      vsel[1:0]
track_en         in      tracker integrating                                                       track_en
track_pre        in      tracker held at its preset, over track_en                                 track_pre
cnt_en           in      calibration window                                                        cnt_en
cnt_clr          in      calibration counter clear                                                 cnt_clr
out_en           in      output phases enabled                                                     out_en
pd               in      power-down of the bias block and the ring regulator, also holds the       pd
                         program counter in reset
===============  ======  ========================================================================  ====================

Controller
~~~~~~~~~~

mahclk_ctrl (rtl/mahclk_ctrl.sv) has the ports below. force and ref are SystemVerilog keywords, so the
pins that drive the filter's preset switch and take the reference are named force_en and refclk.

===============  =====  ==============================================================  =================
Port             Dir    Meaning                                                         Analog top
===============  =====  ==============================================================  =================
refclk           in     250 MHz reference, also the APB clock                           ref
fbclk            in     divided ring                                                    fb
rst_n            in     reset, asserted low, asynchronous                               none
psel, penable    in     APB3 select and enable                                          none
pwrite           in     APB3 write                                                      none
paddr[4:0]       in     APB3 byte address                                               none
pwdata[31:0]     in     APB3 write data                                                 none
prdata[31:0]     out    APB3 read data                                                  none
pready           out    always high, no wait states                                     none
pslverr          out    high for an access to 0x1C                                      none
early, late      in     phase outside the lock window, asynchronous                     early, late
cnt[11:0]        in     calibration count                                               cnt11 ... cnt0
band[5:0]        out    band code                                                       band5 ... band0
trim[3:0]        out    pump trim                                                       trim3 ... trim0
s[3:0]           out    swallow count                                                   s3 ... s0
post[1:0]        out    post-divider code                                               post1, post0
pump_en          out    pump enabled                                                    pump_en
force_en         out    vctrl held at the preset                                        force
vsel[1:0]        out    preset select                                                   vsel1, vsel0
track_en         out    tracker integrating                                             track_en
track_pre        out    tracker held at its preset                                      track_pre
cnt_en           out    calibration window                                              cnt_en
cnt_clr          out    counter clear                                                   cnt_clr
out_en           out    output phases enabled                                           out_en
pd               out    analog power-down                                               pd
ref_lost         out    reference lost, set from the fb domain without a reference      none
                        clock
===============  =====  ==============================================================  =================

Supplies and connection
~~~~~~~~~~~~~~~~~~~~~~~

The IP has one supply, vdd at 0.7 V ± 5 % with its ground vss, which the analog top and the controller's
standard cells share. The ring's regulated rail vreg lies inside the analog top and has no pin. The
controller's outputs connect pin for pin to the analog top's inputs as listed, and the reference source
drives both ref and refclk. rst_n, the APB3 port and ref_lost go to the rest of the SoC.

Every controller output comes from a flop clocked on the rising edge of refclk, except ref_lost, which
comes from the fb domain. The fb domain's lost also gates pump_en, track_en, out_en and the locked status
bit directly, so that they drop without a reference clock. The flow constrains the controller's outputs
and the APB3 port to a quarter of the reference period (1 ns) outside the controller. early and late are
asynchronous and pass a two-flop synchroniser, and cnt is read at the fourth reference edge after cnt_en
has fallen, once the ripple counter has settled. The fb domain is timed at 1590 ps, the fastest rate of
the ring on vdd (10.06 GHz, ring bench at ff_cold, [A]) over 16. The ring on its regulated rail is
slower, at most 9.42 GHz ([O]), so the constraint holds with margin. The flow timed the controller at the
slow and fast corners of the kit's cell library, not at the analog corners of this datasheet.

While rst_n is low, pd, force_en, track_pre and cnt_clr are high, pump_en, track_en, cnt_en and out_en
are low, band is 32, trim is 8 and vsel selects VMID. Reset is released through a two-flop synchroniser
in each clock domain, so the fb domain holds its outputs defined while fb does not run.

Registers
---------

Addresses are byte addresses on paddr[4:0]. Every access completes without wait states, and an access to
0x1C ends with pslverr. The register port is clocked by the reference, so it stops when the reference is
lost, and an access that never completes means that there is no reference.

=======  ======  ================================================================  ========  ==================================
Address  Name    Fields                                                            Reset     Access
=======  ======  ================================================================  ========  ==================================
0x00     CTRL    [0] enable, [1] restart, [2] manual band, [3] manual trim, [4]    0x11      RW, restart reads 0
                 tracking
0x04     MODE    [3:0] s (0 to 8), [5:4] post (0 to 2)                             0x08      RW, a write restarts calibration
0x08     BAND    [5:0] band in use                                                 0x20      R, a write sets the manual band
0x0C     TRIM    [3:0] trim in use                                                 0x8       R, a write sets the manual trim
0x10     STATUS  [0] locked, [1] calibrated, [2] search_fail, [3] ref_lost, [4]    0         R, [3] to [6] sticky, write 1 to
                 unlock, [5] acquire_fail, [6] excursion, [12:8] state                       clear
0x14     COUNT   [11:0] search count of the band kept, [27:16] gain count          0         R
                 difference Δc
0x18     TARGET  [15:0] trim constant, [19:16] search window, [23:20] gain         0x850254  RW
                 window, both windows as log2 of reference cycles
=======  ======  ================================================================  ========  ==================================

A value of s above 8 is written as 8, and a post code of 3 as 2. Windows above 256 cycles are used as
256, because the counter has 12 bits, and the search target is 8 times the search window. The trim
constant scales with the gain window, so the two are written together. With manual band set the search is
left out and the band written to BAND is used, and with manual trim the gain count is left out and the
trim written to TRIM is used. The reset of TARGET holds the trim constant 596 with windows of 32 and 256
cycles.

The state field reads 0 OFF, 1 BIAS, 2 PRESET, 3 SEARCH, 4 PICK, 5 ZERO, 6 END_LOW, 7 END_HIGH, 8 and 9
the two gain counts, 10 TRIM, 11 CLOSE, 12 ACQUIRE, 13 LOCKED, 14 FAIL, 15 LOST and 16 NO_LOCK. unlock
records a slip or a drift, and excursion a flagged cycle in lock that was neither (see Lock detection). A
sticky bit is set again at once while its cause lasts, so a write of one clears it only once the cause
has gone.

Start-up and recovery
---------------------

The sequencer starts when reset is released, because CTRL.enable resets high. Each count of the
calibration counter settles for 4 reference cycles after a band change or 32 after a preset change,
clears the counter for 2, counts for the window and reads cnt 4 cycles after the window. The times below
are at 250 MHz (4 ns a cycle).

==================  =========================  =================  ================================================================================
State               Cycles                     Time               Action
==================  =========================  =================  ================================================================================
OFF                 1                          4 ns               pd high, counter cleared, left at once while CTRL.enable is set
BIAS                256                        1.024 µs           pd low, vctrl forced to VMID, tracker at its preset, while the reference
                                                                  core, the ladder and the ring regulator settle
PRESET              32                         128 ns             as BIAS, and the restart point of every recalibration
SEARCH              6 × 42 = 252               1.008 µs           band search at VMID, window 32 cycles, target count 256
PICK                1                          4 ns               the nearer of the final code and its slower neighbour
ZERO                42                         168 ns             band 0 counted, only when every trial was too slow
END_LOW, END_HIGH   2 × 70 = 140               560 ns             VLO and VHI counts, only for a final code of 0 or 63
GAIN                266 + 294 = 560            2.240 µs           counts of 256 cycles at VMID and at the gain tap
TRIM                16                         64 ns              trim computed, one code a cycle
CLOSE               32                         128 ns             vctrl back to VMID
ACQUIRE             at least 64, at most 4096  256 ns to 16.4 µs  force released, pump on, tracker preset released, lock asserted at the end of
                                                                  the first 64-cycle block that meets the lock rule
LOCKED              until a slip or a drift                       out_en high, track_en high when CTRL.tracking is set, excursions only reported
==================  =========================  =================  ================================================================================

Without ZERO and the end-code counts the calibration takes about 1,150 cycles (4.6 µs) from reset to the
loop closing, 256 of them in BIAS. The bias-settle state lasts that long because the ring regulator,
started behind the reference core and its own reference filter, comes within 1 % of its level 0.35 to
0.91 µs after pd falls (supply bench, [O]), and the band search must count the ring on its settled rail.
Reset to lock asserted took 5.123 µs in the slowest mode at tt, ss_hot and ff_cold alike (model bench,
controller RTL on Icarus around the loop model, [O]), against the specification's 8 µs. The logic bench
gave 5.123 µs in the slowest mode at tt, no more than 5.123 µs from a cold start under supply ripple on
any corner's plant, and 5.967 and 5.795 µs with band 0 or band 63 kept, which adds the end-code counts
([O]). With the bias-settle state of 64 cycles the same cold start took 4.355 µs ([L]).

The table below gives the controller's response to each event after start-up and to a failed calibration.
The measured figures come from the logic bench of [O], which runs the controller's RTL on Icarus around
the per-cycle loop model. Its plants are those of mahclk/params, measured by a model bench run at the
three corners on the present blocks [P], with the ring moved by the regulated rail's supply pushing (see
Supply steps and ripple).

==================  ====================================  ============================================================  ========================================
Event               Detection                             Response                                                      Measured
==================  ====================================  ============================================================  ========================================
Excursion           a flagged cycle in lock without a     excursion set in STATUS, nothing else. Lock, the outputs and  ±35 mV supply step in lock: no cycle
                    slip, fewer than 32 in a row          the tracker are kept, no relock starts and RELOCK_HOLD does   outside the window on any plant. fb 1 ns
                                                          not count it                                                  early for two cycles after a relock: 3
                                                                                                                        cycles outside, excursion set, outputs
                                                                                                                        kept, no slip
Slip                any change of the running difference  unlock set, track_en and out_en low, LOCKED to ACQUIRE on     one slip at tt: out_en low from the
                    since the last lock, such as a        the kept band, trim and vtrack with the pump on. out_en       fifth reference edge, lock again after
                    missing reference edge or an extra    stays low until lock                                          0.276 µs. One missing reference edge:
                    or missing fb edge                                                                                  lock again after at most 0.548 µs,
                                                                                                                        out_en low for 0.528 µs, over the three
                                                                                                                        corners' plants
Drift               32 flagged cycles in a row in lock    as for a slip, with out_en low at the 34th reference edge     vctrl stuck with fb 0.1 % fast: out_en
                    without a slip (DRIFT_CYCLES)         after the first flagged one                                   low 70 cycles after the fault at tt.
                                                                                                                        While the fault lasts out_en can be high
                                                                                                                        once more, for at most 98 cycles, before
                                                                                                                        the repeated loss calibrates from the
                                                                                                                        start. In [O] it did not rise again
Repeated loss       a second slip or drift within         PRESET and a full calibration                                 lock 3.852 µs after the second loss at
                    RELOCK_HOLD (4096 cycles, 16.4 µs)                                                                  tt
                    of a relock
Relock timeout      a relock that misses ACQUIRE's bound  PRESET and a full calibration with one attempt left
                    of 4096 cycles
Reference lost      16 fb cycles with no change of the    ref_lost high, and pump_en, track_en, out_en and the locked   lock at most 4.120 µs after the
                    reference marker, which toggles       bit drop without a clock, vctrl and vtrack hold. When the     reference returns at tt
                    every fourth reference cycle          reference returns STATUS keeps ref_lost and the sequencer
                                                          calibrates from PRESET
MODE write          a write of MODE or of CTRL.restart    outputs gated and the tracker preset at once, then a full     lock at M = 16 3.832 µs after the write
                                                          calibration at the new mode                                   at tt
Search failed       a final code of 0 or 63 whose VLO     FAIL with search_fail set, pump off, outputs gated and vctrl  cases search_fail_slow and
                    and VHI counts do not hold the        at VMID until a restart or a MODE write                       search_fail_fast pass
                    target between them
Acquisition failed  ACQUIRE runs out twice                after the first miss calibrated is cleared and the loop is    pump currents crossed: acquire_fail
                                                          calibrated again. After the second the sequencer stays in     40.95 µs after reset and 36.34 µs after
                                                          NO_LOCK with acquire_fail set, pump off, vctrl at VMID, the   the unlock at tt
                                                          tracker preset, out_en low and the bias on, with BAND, TRIM
                                                          and COUNT still readable
Enable cleared      a write of 0 to CTRL.enable           OFF at once, with pd high
==================  ====================================  ============================================================  ========================================

NO_LOCK is left by a write of CTRL.restart or MODE, by a loss of the reference or by clearing
CTRL.enable, and acquire_fail stays set until a one is written to it after NO_LOCK has been left.

Bring-up software
-----------------

The bring-up code in bringup/ (C++17, built with g++ by ``make``) programs a mode and takes the
controller to lock through the register block. It reaches the bus only through a callback of read,
write and wait functions, and counts every bound in reference cycles, so the same source runs on the
SoC's processor and on a host against the simulation. doc/bringup.rst is its reference page.

``start(mode)`` writes CTRL = 0, MODE and, when given, the trim constant in TARGET, reads each back,
clears the sticky STATUS bits and sets CTRL.enable and CTRL.tracking. It then polls STATUS every 32
cycles for up to 12,288 cycles, above the controller's own two attempts, and reads BAND, TRIM and COUNT
at lock. ``change_mode(mode)`` writes MODE in lock and waits again. ``supervise(cycles)`` watches lock
for the given time, recovers from a loss of lock or of the reference, counts excursions and reports a
loop that loses lock too often. Each call returns one result (``locked``, ``search_fail``,
``acquire_fail``, ``no_reference``, ``lock_timeout``, ``bus_error``, ``bad_mode`` or ``unstable``).
``report()`` gives that result with the last STATUS, the band, trim, search and gain counts, the
retries, reference waits and recoveries, and the counts ``unlocks``, ``excursions`` and ``restarts``.

==========================  ===============================================================================
Condition                   Handling by the bring-up code
==========================  ===============================================================================
search_fail                 reported, one restart written, and after a second failure ``search_fail`` is
                            returned with the controller left in FAIL and the outputs gated
acquire_fail                ``acquire_fail`` returned, the controller having gated the outputs after its
                            two attempts
register access times out   the reference is taken as missing and STATUS is polled every 32 cycles for up
                            to 25,000 cycles, then the access is repeated, otherwise ``no_reference``
ref_lost in STATUS          cleared; the controller calibrates again by itself, and a restart is written
                            only from FAIL, NO_LOCK or OFF
excursion in STATUS         counted in ``excursions`` and cleared, with no wait for lock. A drift sets
                            excursion on its way to the unlock, so an excursion seen in the same poll as an
                            unlock is not counted apart
unlock in STATUS            counted in ``unlocks``, cleared and checked against the unlock rate while the
                            controller relocks on its kept band and trim
unlocks too frequent        four unlocks within 65,536 cycles (262 µs) make a run. The first run in a call
                            of ``supervise`` writes CTRL.restart, counted in ``restarts``, and the full
                            calibration gates the outputs for about 1,100 cycles. The next run returns
                            ``unstable`` with the controller left relocking by itself
bus fault                   ``bus_error`` at once, for a malformed reply, a register that does not read
                            back or undefined STATUS bits
==========================  ===============================================================================

The rate is set by unlock_limit (4), unlock_window (65,536 cycles) and unstable_restarts (1) in
``mahclk::Limits``. A slip in the field is rare, so a loop that keeps losing lock is taken as faulty. The
restart is written because the controller calibrates from the start by itself only after two losses
within RELOCK_HOLD and merely relocks sparser ones on a trim that may no longer suit the ring. After
``unstable`` the decision to stop using the clock is the SoC's. Unlocks are read at the polls, so a poll
of more than about 60 cycles makes ``unlocks`` a lower bound and can let a run go unseen. The history
covers one call only, so the SoC should supervise in calls of at least 65,536 cycles.

The logic bench runs the host program against the model through a bridge that turns each access into an
APB transfer on the controller's port ([O]). Every case passed. No logic bench case drives slips, drifts
or excursions while the code supervises, so the unlock rate, its restart and the excursion count have run
only against the stand-in controllers described below.

==================================================  ================================================
Case                                                Result, [O]
==================================================  ================================================
every M and post-divider code, 27 starts, tt plant  locked at each, band and trim as the plant's
                                                    counts give, at most 5.376 µs from the call
the same on the ss_hot plant                        locked at each, at most 5.376 µs
no band reaches the target                          search_fail after one retry, outputs never
                                                    enabled
pump currents crossed                               acquire_fail reported 41.22 µs after reset
reference stopped for 2 µs while supervising        13 time-outs, one recovery, lock again 3.86 µs
                                                    after the reference returned
MODE changed twice in lock                          outputs gated once for each change, lock at each
                                                    mode with the right band and trim
==================================================  ================================================

In [I], with the bias-settle state of 64 cycles, the starts took 4.37 to 4.51 µs and acquire_fail was
reported 40.35 µs after reset.

A test (tests/test_bringup.py, part of ``make test``) drives the program with a bus that times out,
returns malformed lines or all-ones data, closes the pipe, or never shows lock. It must report an error
and end within 5,000 requests, and it does. Stand-in controllers in the same test count time as the code
does and cover supervision, with up to 20,000 requests for the watches that span several unlock
windows. A held excursion bit, or an excursion every 200 cycles, must be counted with no unlock. Slips
every 22,045 cycles, four of them spanning 66,135 cycles, must leave the loop locked with no restart,
and slips every 21,645 cycles, or 100 cycles after every relock, must end in ``unstable`` after eight
unlocks and exactly one restart.

Electrical characteristics
--------------------------

The figures come from the runs below. Schematic figures are transistor-level simulations of the
pre-layout schematics in ngspice. Model figures come from the loop model on parameters that the same
bench measured on the schematic at the same corner, and estimates are labelled as such. Nothing here
comes from an extracted layout of the analog blocks. Runs [A] to [N] are of the blocks before the ring's
regulated rail, with the ring on vdd, the presets as shares of vdd and a bias-settle state of 64 cycles,
and [O] is of the present blocks, like [P]. A figure of an earlier run is given only where the present
blocks leave it unchanged or where the text says which blocks it is of.

=====  ==============================================================================================================
Run    What was run
=====  ==============================================================================================================
[A]    The CI run of 878739f, the CI check run (signoff run signoff/mahclk.toml) on a fresh clone of commit 878739f,
       2026-12-22, with the verdict SIGNOFF PASS. Benches ring, divider, pump, phases, model and lock at tt, ss_hot
       and ff_cold, and the logic and flow benches once.
[B]    make flow on the RTL of commit 06317d8, 2026-12-22, before the present lock rule. The RTL and flow settings
       are the same at 878739f, and the flow bench of [A] gave the same figures. [N] replaces its figures.
[C]    The sign-off run (make signoff) on a clean clone of commit e961a72, 2026-12-22. Its row figures equal those of
       [A].
[D]    make wireload targets, the ring, supply, divider, pump, phases, lock and model benches with every wire
       load doubled (wire = 2), on a clean tree of commit 6520adb for ring, supply, divider and pump and of
       22847ca for phases, lock and model, whose blocks are the same, 2026-12-23 (doc/wireload.rst).
[Q]    make crossing-NAME with the ring, supply, divider, pump and phases benches on a clean tree of commit 6520adb,
       stopped after the ring benches and the ss_cold divider, then with the supply and pump benches on
       22847ca, whose blocks are the same, and at ss_cold the divider, phases, lock and model benches on cf1cc71,
       2026-12-23 (doc/crossings.rst).
[E]    make -j4 crossings on a clean clone of commit 3d3a0a3, 2026-12-21, with ff_passives_high run again by make
       crossing-ff_passives_high on commit 1143193, 2026-12-21 (doc/crossings.rst).
[F]    The model bench at the four crossings on a clean clone of commit 169be48, 2026-12-22.
[G]    The divider bench on commit 4cb6d7f and the lock bench on commit e961a72 at ss_cold with the mended divider,
       2026-12-22.
[H]    The ring bench run at tt behind the earlier tuning plot of the ring on vdd, committed with 587aff6,
       2026-12-21, on the ring and bias block of [A]. The present plot is from [O].
[I]    The logic bench (signoff sim signoff/mahclk.toml logic) on commit 8fbde92, 2026-12-22, with the bring-up
       cases. Its controller figures equal those of [A].
[J]    The CI check run of commit be92ef1, a fresh clone with an empty HOME, 2026-12-22, SIGNOFF PASS. Its lock
       bench puts each block's supply on a source of its own. Every row's figure equals that of [A] except the
       model agreement.
[K]    The phases bench on commit ac8280d, 2026-12-23, at tt, ss_hot and ff_cold, with 6.0 GHz into the post-divider
       at /2 and 100 fF on each phase, at nominal matching and over 20 mismatch seeds.
[L]    The model's exact per-cycle closed loop (closed_loop_cases in mahclk/loop.py) of commit 85ce9cd, on the
       parameter sets committed in mahclk/params from the model bench runs of e961a72 [C], over every mode after
       trim. The model benches of the CI check run of commit 87d6294 (2026-12-23, SIGNOFF PASS) printed the
       same figures within 0.002 of their unit, and the same cold start of 4.355 µs at every corner as [M].
[M]    The logic bench on commit 0551b4c, 2026-12-23, with the present lock rule. It runs the controller's RTL on
       Icarus around the loop model on the tt, ss_hot and ff_cold plants of mahclk/params, with the ring moved by
       each corner's supply pushing measured in [C] times the supply change. Every one of its 33 cases passed.
[N]    make flow on the RTL of commit 0551b4c, 2026-12-23, with the present lock rule. The controller plot is drawn
       from this run.
[O]    The CI check run of commit 22847ca (.ci/run on a fresh clone with an empty HOME, 2026-12-23, 77.7 minutes on 8
       cores), with the verdict SIGNOFF PASS, 28 of 28 items and 4 of 4 faults. Benches ring, supply, divider, pump,
       phases, model and lock at tt, ss_hot and ff_cold, and the logic and flow benches once, on the present blocks.
       Its logic bench's plants are those of mahclk/params from [P], with the regulated rail's supply pushing.
[P]    The model bench (signoff sim signoff/mahclk.toml model) at tt, ss_hot and ff_cold on the present blocks,
       run on a clean tree of commit 6520adb, 2026-12-23, and copied into mahclk/params by python3 -m mahclk.params
       copy one commit later, so the files name commit 90425e8, which adds only the phases bench's pair-delay
       measure. The model bench of both commits is that of 22847ca.
=====  ==============================================================================================================

In the table min and max are taken over tt (0.70 V, 25 °C), ss_hot (0.665 V, 125 °C, R and C +20 %) and
ff_cold (0.735 V, -40 °C, R and C -20 %), and typ is tt. Each corner's value comes from that corner's
log. The limit is the specification's unless it is marked as the project's own row. A figure without a
limit has no row. The logic and flow benches run once, so their figure stands under typ. A logic bench
figure taken on each corner's plant is placed as that corner's, and one given only as the worst of the
three plants stands under max.

==========================  ================================================  ======  ==============  ========  ======  =================  ==================================
Parameter                   Condition                                         Min     Typ             Max       Unit    Limit              Source
==========================  ================================================  ======  ==============  ========  ======  =================  ==================================
Ring, lowest frequency      every band at VLO to VHI, tracker at its preset   2.026   2.497           3.311     GHz     ≤ 4.0              ring, schematic, [O]
Ring, highest frequency     as above                                          7.629   8.340           9.417     GHz     ≥ 6.0              ring, schematic, [O]
Band overlap                least overlap of adjacent bands, share of the     84.5    140.7           256.2     %       ≥ 30               ring, schematic, [O]
                            band step
Landing margin              control range left each side of VMID after the    9.08    13.89           33.89     mV      ≥ 0                ring, schematic, [O]
                            worst search landing
Drift margin                band and trim chosen at one supply and            0.0270  0.3518          0.7093            ≥ 0, own row       ring, schematic, [O]
                            temperature end and run at the opposite one, M =
                            16 and 24
Ring gain at VMID, least    over the locking bands                            1.987   1.987           2.181     GHz/V                      ring, schematic, [O]
Ring gain at VMID, most     over the locking bands                            4.252   4.428           4.993     GHz/V                      ring, schematic, [O]
Ring gain flatness          change of the local gain over VMID ± the landing  9.91    14.23           14.23     %                          ring, schematic, [O]
                            error
Ring rail vreg              bias and regulator at the ring's typical draw     0.5729  0.5799          0.5824    V                          ring, schematic, [O]
                            (0.15 mA)
Rail sensitivity            M = 20 lock point, vreg ± 10 mV, vdd held         -1.648  -1.086          -1.086    MHz/mV                     ring, schematic, [O]
Supply pushing              M = 20 lock point, vdd ± 10 mV through bias,      -0.19   -0.022          -0.0037   MHz/mV  ≤ 0.23, own row    supply, schematic, [O]
                            regulator and ring, vctrl and vtrack held, the
                            row on its magnitude
Regulator phase margin      least over loads of 0.1, 0.3 and 0.6 mA           80.1    85.5            94.7      °       ≥ 45, own row      supply, schematic, [O]
Tracker unity gain          tracked loop at M = 20                            6.90    16.94           45.33     kHz                        ring, schematic, [O]
Pump unit current ILSB                                                        4.841   5.603           6.873     µA                         ring, schematic, [O]
Pump current                vctrl at VMID, trim 6 (14·ILSB), mean of up and   67.27   78.21           96.37     µA                         pump, schematic, [O]
                            down
Pump mismatch               up against down, vctrl at VMID, trim 6            8.51    8.51            9.69      %                          pump, schematic, [O]
Divider ratio errors        M = 16 to 24, fastest band at VHI                 0       0               0                 0                  divider, schematic, [O]
Divider ratio errors, rail  M = 16 to 24, fastest band with vctrl at vdd      0       0               0                 0, own row         divider, schematic, [O]
                            (15.9 to 23.8 GHz)
Divider delay               ring edge to fb                                   60.67   78.21           104.50    ps                         divider, schematic, [O]
Static phase error          largest of VLO, VMID and VHI, untrimmed, nominal  28.49   28.49           43.64     ps      ≤ 50               pump, schematic, [O]
                            matching
Reference spur              worst of VLO, VMID and VHI, with the gain of      -66.07  -54.00          -54.00    dBc     ≤ -32              pump, schematic, [O]
                            band 0 (4.8 to 9.8 GHz/V)
Lock window errors          flags for fb 300 ps and 1 ns early and late,      0       0               0                 0, own row         pump, schematic, [O]
                            none within 50 ps
Lock window, early          fb lead at which early starts to set              90.1    127.1           184.5     ps                         pump, schematic, [O]
Lock window, late           fb lag at which late starts to set                92.1    130.0           188.4     ps                         pump, schematic, [O]
Non-overlap gap             3.0 GHz mode, least over phase pairs and 20       24.52   31.44           43.78     ps      ≥ 15               phases, schematic, [A]
                            mismatch seeds (12 mV)
Non-overlap gap, nominal    3.0 GHz mode, no mismatch                         25.92   33.61           47.54     ps                         phases, schematic, [A]
Duty cycle, /2              seed farthest from 50 % of 20                     50.29   50.36           50.64     %       48 to 52, stretch  phases, schematic, [A]
Output errors               post-divider ratios and out_en gating             0       0               0                                    phases, schematic, [A]
Rise time, nominal          20 to 80 % of vdd, 3.0 GHz mode, 100 fF, no       13.6    24.2            43.4      ps                         phases, schematic, [K]
                            mismatch, the four phases within 0.1 ps
Rise time, slowest          slowest of the four phases over 20 mismatch       14.49   26.00           46.88     ps                         phases, schematic, [K]
                            seeds
Fall time, nominal          80 to 20 % of vdd, no mismatch                    12.8    21.35           35.15     ps                         phases, schematic, [K]
Fall time, slowest          slowest of the four phases over 20 seeds          13.52   22.85           38.21     ps                         phases, schematic, [K]
phi1d delay, falling        behind phi1 at vdd/2 on the falling               5.93    7.15            9.82      ps                         phases, schematic, [K]
                            (bottom-plate) edge, no mismatch
phi2d delay, falling        behind phi2, as above                             5.92    7.22            9.56      ps                         phases, schematic, [K]
phi1d delay, rising         behind phi1 at vdd/2 on the rising edge, no       5.84    7.24            9.23      ps                         phases, schematic, [K]
                            mismatch
phi2d delay, rising         behind phi2, as above                             5.34    7.23            9.23      ps                         phases, schematic, [K]
Pair delay, falling         either pair, least to greatest over 20 seeds      4.39    4.86 to 8.34    11.28     ps                         phases, schematic, [K]
Pair delay, rising          either pair, least to greatest over 20 seeds      3.66    4.54 to 10.70   14.61     ps                         phases, schematic, [K]
Pair skew, nominal          falling delay of the phi2 pair less that of the   -0.26   0.07            0.07      ps                         phases, schematic, [K]
                            phi1 pair, no mismatch
Pair skew over seeds        as above, least to greatest over 20 seeds         -5.37   -3.13 to 2.27   2.60      ps                         phases, schematic, [K]
Crossover, lowest           every mode after trim, both pump currents,        7.85    7.85            8.29      MHz     ≥ 6                model, [O]
                            landing and tracker ends
Crossover, highest          as above                                          10.10   10.10           10.86     MHz     ≤ 12               model, [O]
Phase margin                as above, with a Tref/2 sampling delay and the    53.03   57.27           57.27     °       ≥ 50               model, [O]
                            divider delay
Phase margin, exact         as above, exact per-cycle loop                    60.06   63.55           63.55     °                          model, [O]
Bandwidth, least            closed-loop -3 dB, exact per-cycle loop, every    11.91   11.91           12.53     MHz                        model, [O]
                            mode after trim, cases of the crossover rows
Bandwidth, greatest         as above                                          15.94   15.94           17.99     MHz                        model, [O]
Peaking                     greatest closed-loop gain over the same cases     1.12    1.47            2.00      dB                         model, [O]
Trim code                   allowed by the counts over the modes              3       3 to 10         10                                   model, [O]
Ring gain in each mode      at VMID in the band of each mode                  1.988   1.988 to 4.444  4.798     GHz/V                      model, [O]
Cold start                  reset to lock asserted, slowest mode, controller  5.123   5.123           5.123     µs      ≤ 8                model bench, controller RTL, [O]
                            RTL around the loop model
Cold start, logic bench     reset to lock asserted, slowest mode, tt plant            5.123                     µs                         logic bench, model, [O]
Relock                      one reference edge missing in lock, worst of the                          0.548     µs                         logic bench, model, [O]
                            three plants and the marker's four phases
Outputs gated in relock     as above                                                                  0.528     µs                         logic bench, model, [O]
Relock after a slip         one slip in lock, tt plant, out_en low from the           0.276                     µs                         logic bench, model, [O]
                            fifth reference edge
Supply step, outside        cycles outside the window after a ±35 mV step in                          0         cycles                     logic bench, model, [O]
                            lock, worst of M = 16 and 24, outputs kept, no
                            slip
Supply step held            largest step tried, up and down, that kept        200     200             200       mV                         logic bench, model, [O]
                            out_en high at M = 16 and 24 (35 to 200 mV)
Ripple held                 largest 5 MHz ripple amplitude tried that kept    70      70              70        mV                         logic bench, model, [O]
                            out_en high at M = 16 and 24 (17 to 70 mV)
Ripple, outside             share of cycles outside the window under ±17 mV                           0         %                          logic bench, model, [O]
                            at 5 MHz (±8 mV at ff_cold), lock reached and
                            held, worst of M = 16 and 24
Cold start under ripple     as above, reset to lock asserted                                          5.123     µs                         logic bench, model, [O]
Random jitter               phi1d, 10 kHz to 125 MHz, worst of M = 16 and 24  2.335   2.646           3.427     ps rms  ≤ 5                estimate, model bench, [O]
                            at /4
Supply jitter               added by 1 mV rms of white noise on vdd, 10 kHz   0.084   0.119           0.385     ps rms  ≤ 1, own row       estimate, model bench, [O]
                            to 125 MHz, worst mode
Jitter with supply          root-sum-square of the two above                  2.336   2.648           3.448     ps rms                     estimate, model bench, [O]
Reference jitter added      white reference floor of -150 dBc/Hz (single      0.131   0.131           0.141     ps rms                     model, [O]
                            sideband), 10 kHz to 125 MHz, worst mode
Lock on transistors         settling run and ten cycles of the whole loop     1       1               1                 1                  lock, schematic, [O]
Settling time               first settling run, closing with fb 1 ns late to  39.5    151.5           151.5     ns                         lock, schematic, [O]
                            64 cycles inside 80 ps
Model agreement             worst of the phase-step and vctrl-step            3.08    4.87            4.99      %       ≤ 20               lock, model against schematic, [O]
                            comparisons
Power                       analog top in lock, 3.0 GHz mode, four phases     1.189   1.370           1.636     mW      ≤ 15 at tt         lock, schematic, [O]
                            into 100 fF
Logic bench failures        33 cases, among them a search and an acquisition          0                                 0                  logic bench, model, [O]
                            that cannot succeed
Bring-up, start to lock     27 modes at the tt and ss_hot plants, slowest             5.376                     µs                         logic bench, model, [O]
Unknown outputs             reset with fb stopped                                     0                                 0                  logic bench, RTL, [O]
Flow violations             routing DRC and antenna                                   0                                 0                  flow, routed controller, [O]
Setup slack                 slow cell library, 5 % derate                             265.35                    ps      ≥ 0                flow, routed controller, [O]
Hold slack                  fast cell library, 5 % derate                             18.69                     ps      ≥ 0                flow, routed controller, [O]
==========================  ================================================  ======  ==============  ========  ======  =================  ==================================

The ring's frequencies, band overlap and landing margin are taken with the tracker at its preset, the
state in which the band is chosen, and with the ring on an ideal rail at the regulated level of the
corner (the ring rail row). The ring gain at VMID in the locking bands spans about 2.0 to 5.0 GHz/V,
wider than the 2 to 4 GHz/V given in the architecture plan, section Loop. A fixed varactor's gain rises
with the square of the ring frequency, so the 1.5:1 span of M cannot fit a 2:1 window of gain, and the
trim takes up the rest. The reference spur is taken with the gain of band 0, the fastest band, which is
above that of any locking band. The static phase error and the spur are both set at VLO at every corner.
The pump's up and down currents differ by 8.5 to 9.7 % at VMID and by 16 to 20 % at VLO, against 1.5 to
3.3 % at VMID in [A], because VMID now lies near 0.24 V, nearer the level at which the pump's sink leaves
saturation. The relock figures come from the logic bench, run on each corner's plant. The power is the
analog top's supply power in the ten-cycle transistor run (run B) with the ring at 6 GHz and the
post-divider at /2. It does not include the controller.

The edge figures of [K] are medians over each run's edges into the 100 fF loads. The falling delay of
each delayed phase behind its phase is the one that bottom-plate sampling relies on. Over the seeds the
falling pair delays span 5.74 to 11.28 ps at ss_hot and 4.39 to 6.50 ps at ff_cold, the rising ones 5.47
to 14.61 and 3.66 to 7.53 ps, and the pair skew -5.37 to 2.60 and -1.98 to 1.40 ps. At the bench's time
step the pair delays read up to 0.5 ps long, as a run at tt with a tenth of the step showed. The phases
bench's blocks are the same in [O], whose phases figures equal those of [A] and [K].

The logic bench of [O] runs the controller's RTL with the lock rule given under Lock detection and the
bias-settle state of 256 cycles. Its plants are those of mahclk/params, measured by the model bench of
[P] on the present blocks, with the ring moved by the regulated rail's supply pushing (see Supply steps
and ripple). The cold start of the model bench runs the same RTL around the loop model
on the parameters that it measured on the present blocks. The supply rows are discussed under Supply
rejection.

The settling run has the detector, pump, filter, bias and tracker on transistors and the ring and
dividers behavioural, fitted to each corner's block measurements, so it leaves the ring regulator out.
The whole loop on transistors, the regulator included, was run for ten reference cycles started in lock,
where it counted 24 ring cycles in every fb cycle and corrected in the right sense, with a vctrl step of
58.9, 49.2 and 82.4 µV per ps of lag at tt, ss_hot and ff_cold (r² 0.995, 0.999 and 0.994). At ff_cold
the operating point of the settling runs does not converge, even with gmin stepped, and they start from
given voltages. At ss_hot the second settling run found its operating point with gmin stepped.

Each mode after calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench runs the controller's band search on the bank that it measured at each corner and takes
each mode's trim from the counts that the controller would read. The table gives the band, the trims that
the counts allow at the two extreme window phases, and the ring gain at VMID in that band (model on
schematic measurements, [O]).

==  =======  =======  =============  ===========  ===========  =================  ============  ============  ==================
M   tt band  tt trim  tt Kv (GHz/V)  ss_hot band  ss_hot trim  ss_hot Kv (GHz/V)  ff_cold band  ff_cold trim  ff_cold Kv (GHz/V)
==  =======  =======  =============  ===========  ===========  =================  ============  ============  ==================
16  31       9, 10    1.988          23           8, 9         2.066              48            8, 9          2.196
17  27       7, 8     2.284          21           8, 9         2.247              44            7, 8          2.437
18  24       7, 8     2.520          18           6, 7         2.615              39            6, 7          2.782
19  21       6, 7     2.861          16           6, 7         2.858              35            5, 6          3.072
20  19       6        3.107          15           5, 6         3.090              31            4, 5          3.489
21  16       5        3.482          13           5            3.384              28            4             3.763
22  15       4, 5     3.759          11           4, 5         3.724              25            3, 4          4.115
23  13       4        4.062          9            4            4.027              22            3             4.535
24  11       3, 4     4.444          8            4            4.261              20            3             4.798
==  =======  =======  =============  ===========  ===========  =================  ============  ============  ==================

Every trim lies inside 0 to 15 at the three corners. The lock bench of [O] in the 3.0 GHz mode chose band
11 and trim 3 at tt, band 8 and trim 4 at ss_hot, and band 20 and trim 3 at ff_cold.

Power by block
--------------

The supply power of each block comes from the lock bench's transistor run (run B) with the ring at 6 GHz
(M = 24), the post-divider at /2 and the four phases into 100 fF. Each instance of the analog top draws
through a zero-volt source of its own, and the power is averaged over the same reference cycles as the
total (schematic, [O]). The blocks add to the total within rounding. The ring's stages, taps and band
gates draw from vreg, so their current is the ring regulator's, and the ring's own line holds only its
level shift and output drivers on vdd.

======================================  =======  ========  ===========  ============
Block                                   tt (mW)  tt share  ss_hot (mW)  ff_cold (mW)
======================================  =======  ========  ===========  ============
buffer tree, with the 100 fF loads      0.712    52 %      0.633        0.801
bias generator                          0.254    19 %      0.204        0.327
ring regulator, with the ring's stages  0.219    16 %      0.188        0.272
ring, level shift and drivers           0.019    1 %       0.017        0.024
charge pump                             0.086    6 %       0.076        0.111
post-divider                            0.029    2 %       0.025        0.035
feedback divider (prescaler, counters)  0.027    2 %       0.024        0.032
phase generator                         0.022    2 %       0.018        0.027
phase detector                          0.004    0.3 %     0.004        0.005
tracker, loop filter                    < 0.001            < 0.001      < 0.001
total                                   1.370              1.189        1.636
======================================  =======  ========  ===========  ============

The four loads alone take 4 × 100 fF × (0.7 V)² × 3.0 GHz = 0.59 mW at tt. The controller is not
included. The flow's estimate for it at its default switching activity is 1.05 mW at the slow and 1.68 mW
at the fast corner of the cell library ([O]), a rough figure that has moved widely between runs of the
flow on the controller's RTL (0.34 and 0.54 mW in [N]). The regulator's line holds the stages' current
drawn from vdd through its pass and its own bias currents, so the ring and its regulator take 0.238 mW at
tt, against 0.132 mW for the ring on vdd ([J]). The bias generator takes 0.254 mW against 0.280 mW there.

Random jitter
-------------

Random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in a
transient, so the model bench takes the ring's phase noise from its impulse sensitivity (small charge
kicks in one transient) and from .noise at points along its cycle, the other loop sources from .noise at
their operating points, and the feedback divider and the output path from .noise at the switching points
of their edges. The ring and loop sources are shaped by the closed loop, and the output path adds after
it, unshaped. doc/jitter.rst gives the method. The figure is the jitter of phi1d integrated from 10 kHz
to 125 MHz with the post-divider at /4, which is the worst setting of each mode because it has the lowest
output rate. The reference is taken as ideal and vdd as quiet (see Reference noise and Supply rejection).

The table gives each source in ps rms at the three corners for M = 16 (1.0 GHz out) and M = 24 (1.5 GHz
out), from the model bench of [O], beside the share that the architecture plan gives it (section
Budgets). The total is the root of the sum of squares. The plan's budget gives 1.0 ps to the feedback
divider, the ring driver, the post-divider, the phase generator and the buffers together. The line
supply, 1 mV rms, is the jitter that 1 mV rms of white noise on vdd adds (row supply_jitter, see Supply
rejection). It is not part of the total.

================  ======  ======  ======  ==========  ==========  ===========  ===========
Source            Budget  tt, 16  tt, 24  ss_hot, 16  ss_hot, 24  ff_cold, 16  ff_cold, 24
================  ======  ======  ======  ==========  ==========  ===========  ===========
ring              3.0     1.380   1.518   2.154       2.071       1.063        1.136
ring supply       none    1.888   1.873   2.267       2.094       1.605        1.548
ring regulator    none    0.992   0.683   1.038       0.660       1.155        0.760
pump and bias     1.5     0.637   0.664   0.793       0.833       0.548        0.569
filter R1         1.0     0.297   0.450   0.385       0.525       0.258        0.376
tracker           0.5     0.135   0.137   0.110       0.099       0.162        0.156
feedback divider  shared  0.111   0.110   0.174       0.178       0.080        0.080
ring driver       shared  0.054   0.044   0.076       0.062       0.048        0.039
post-divider      shared  0.085   0.070   0.143       0.117       0.056        0.046
phase generator   shared  0.112   0.092   0.187       0.153       0.075        0.062
buffers           shared  0.048   0.039   0.077       0.063       0.031        0.026
total             3.7     2.646   2.640   3.427       3.189       2.335        2.184
supply, 1 mV rms  apart   0.119   0.082   0.385       0.244       0.084        0.056
================  ======  ======  ======  ==========  ==========  ===========  ===========

The bands and trims of the estimate are 31 and 9, 11 and 3 at tt, 23 and 8, 8 and 4 at ss_hot, and 48 and
8, 20 and 3 at ff_cold for M = 16 and 24. The worst case is M = 16 at ss_hot, 3.427 ps against the
specification's 5 ps. The ring supply, which is the noise of the footer that regulates the ring's ground,
is the largest part at every corner. The ring is the next but at ff_cold and M = 16, where the ring
regulator (1.155 ps) exceeds it. The ring and the ring supply together give 3.13 ps at ss_hot and
M = 16, above the 3.0 ps that the plan gave the ring. The ring regulator line is the noise of the bias
block and the regulator at vreg, carried to the ring's phase by its sensitivity to vreg and shaped as the
ring's own noise. Like the ring supply it has no share of its own in the plan's budget. The
`phase noise plot`_ under Plots shows each source at ss_hot and M = 16 ([O]).

Reference noise
~~~~~~~~~~~~~~~

The reference's phase noise reaches the output through the closed loop, which the model takes from the
exact per-cycle loop over the cases of the crossover rows ([O], model). Its -3 dB bandwidth lies between
11.91 and 17.99 MHz with at most 2.00 dB of peaking, and a reference with a white floor of -150 dBc/Hz
(single sideband) adds at most 0.141 ps rms from 10 kHz to 125 MHz. For another white floor L the added
jitter scales by 10^((L + 150)/20), so a reference 10 dB noisier adds 3.16 times as much. It adds in
power to the random jitter above, which takes the reference as ideal.

Supply rejection
----------------

The ring follows vdd only through its regulated rail and the few devices that still meet vdd. The supply
bench (``python3 -m mahclk.supply``, bench ``supply``) runs the bias block and the ring regulator from
vdd at each corner, with the ring on vreg at the lock point of M = 20 (vctrl and vtrack held by sources,
as the filter and the hold capacitor hold them over a supply change) or with an ideal load in its place.
The figures are from the schematic, run [O], except the supply jitter, which is an estimate of the model
bench in the same run, and the step and ripple, which come from the logic bench on the model. The
rejection is vreg per volt of vdd from the bench's ac run, read at the three frequencies that it prints.

========================  ==================================================  ============  ===========  ============  ======  ======================  ===============
Figure                    Condition                                           tt            ss_hot       ff_cold       Unit    Limit                   Bench
========================  ==================================================  ============  ===========  ============  ======  ======================  ===============
Rejection, 1 MHz          vreg per volt of vdd, with the ring's draw at the   -23.4         -7.3         -35.1         dB                              supply
                          lock point as the load
Rejection, 10 MHz         as above                                            -23.7         -23.8        -27.3         dB                              supply
Rejection, 100 MHz        as above                                            -40.4         -40.8        -35.7         dB                              supply
DC rejection              dvreg/dvdd over vdd ± 20 mV, 0.15 mA load           0.00063       0.091        -0.00075      V/V                             supply
DC rejection, 0.6 mA      as above, 0.6 mA load                               0.012         0.20         0.00094       V/V                             supply
DC pushing                the ring at the M = 20 lock point through bias,     -0.022        -0.19        -0.0037       MHz/mV  ≤ 0.23, own row         supply
                          regulator and ring, vdd ± 10 mV, the row on its
                          magnitude
Rail sensitivity          the ring alone on an ideal rail, vreg ± 10 mV, vdd  -1.096        -1.665       -1.301        MHz/mV                          supply
                          held
Pushing through the rail  vreg's change in the chain runs per volt of vdd,    0.0024        -0.16        0.0010        MHz/mV                          supply
                          times the rail sensitivity
Loop phase margin         least over loads of 0.1, 0.3 and 0.6 mA             85.5          94.7         80.1          °       ≥ 45, own row           supply
Loop crossover            least and greatest over those loads                 35.0 to 46.8  9.0 to 16.5  76.5 to 97.8  MHz                             supply
Loop gain at 1 kHz        least over those loads                              79            5.8          549           V/V                             supply
Headroom                  vdd less vreg with 0.6 mA, at the corner's vdd      123.5         100.6        163.2         mV                              supply
                          (0.70, 0.665 and 0.735 V)
Start-up                  pd released to vreg within 1 % of its level         910           834          352           ns      ≤ 1024, the bias state  supply
Start-up of VMID          as above, for vmid                                  162           390          80            ns                              supply
Regulator noise, 1 MHz    at vreg, from bias and regulator, 0.3 mA load       168           134          143           nV/√Hz                          supply
Regulator noise, 10 MHz   as above                                            32            21           40            nV/√Hz                          supply
Supply jitter             added to phi1d by 1 mV rms of white noise on vdd    0.119         0.385        0.084         ps rms  ≤ 1, own row            model, estimate
                          from 10 kHz to 125 MHz, worst of M = 16 and 24 at
                          /4
Largest step held         steps up and down in lock at M = 16 and 24 on the   200           200          200           mV                              logic, model
                          corner's plant with out_en kept high, largest
                          tried (35 to 200 mV)
Largest ripple held       5 MHz ripple in lock, as above, largest tried (17   70            70           70            mV                              logic, model
                          to 70 mV)
========================  ==================================================  ============  ===========  ============  ======  ======================  ===============

The DC pushing is the change of the whole chain, and its limit is the project's own row supply_pushing (a
tenth of the -1.7 to -2.3 MHz/mV that the ring had on vdd). The part that vreg carries is the change of
vreg in the chain runs times the ring's sensitivity to its rail. The rest enters through the devices that
still meet vdd, the ring's level shift and drivers. At ss_hot the pass works with about 100 mV across it
and the regulator's loop gain at low frequencies falls to 6, so the DC rejection there (0.091) is the
weakest of the three corners, and most of that corner's pushing (-0.16 of -0.19 MHz/mV) comes through
the rail. At tt and ff_cold the rail carries a small share of the opposite sign, and the level shift
and drivers carry the rest.

ss_hot is also the weakest corner against frequency, with -7.3 dB at 1 MHz, and its rejection improves
above that as the output capacitor takes over from a weak loop. At tt the rejection holds near -24 dB
from 1 to 10 MHz and improves to -40 dB at 100 MHz. At ff_cold, where the loop's gain is highest, it is
-35 dB at 1 and 100 MHz and weakest near 10 MHz, at -27 dB. The model bench of the same run reads the
rejection over the whole band, and the greatest vreg per volt of vdd that it found was 0.093 near
2.8 MHz at tt, 0.434 near 0.89 MHz at ss_hot and 0.044 near 14 MHz at ff_cold.

The rejection against frequency, read from the supply bench's ac run of [O] (supply.csv in each corner's
run folder, 1 kHz to 1 GHz at 20 points a decade, interpolated on a log scale between its points), and
the ring's pushing that it gives through the rail's sensitivity:

=========  ==========  ==========  ===========  ================  ================  =================
Frequency  tt (dB)     ss_hot      ff_cold      tt pushing        ss_hot pushing    ff_cold pushing
                       (dB)        (dB)         (MHz/mV)          (MHz/mV)          (MHz/mV)
=========  ==========  ==========  ===========  ================  ================  =================
10 kHz     -62.8       -21.3       -64.3        -0.0008           -0.143            -0.0008
100 kHz    -45.5       -18.1       -59.5        -0.0058           -0.207            -0.0014
1 MHz      -23.4       -7.3        -35.1        -0.074            -0.716            -0.023
3 MHz      -20.7       -12.8       -28.8        -0.101            -0.384            -0.047
10 MHz     -23.7       -23.8       -27.3        -0.071            -0.108            -0.056
30 MHz     -31.2       -33.5       -28.5        -0.030            -0.035            -0.049
100 MHz    -40.4       -40.8       -35.7        -0.011            -0.015            -0.021
125 MHz    -41.3       -42.2       -36.6        -0.0094           -0.013            -0.019
=========  ==========  ==========  ===========  ================  ================  =================

Near 1 MHz at ss_hot the pushing through the rail, 0.72 MHz/mV, is about a third of the 2 MHz/mV that
the ring had on vdd, so ripple there is the supply's weakest frequency. The supply_jitter row takes the
whole curve, weighted by the loop's transfer, and stays at 0.385 ps for 1 mV rms.

The headroom is measured at each corner's own supply. At ss_hot, the corner of 0.665 V, the pass keeps
101 mV with 0.6 mA, 3.1 to 4.4 times the ring's draw at the lock point (0.135 to 0.192 mA over the
corners), and tt and ff_cold keep more at their own supply. Their vreg moves by about 1 % of a change of
vdd or less, so at 0.665 V they would keep about 89 and 93 mV. This is inferred from their figures and
the DC rejection, not run.

From the release of pd the rail comes within 1 % of its level after 910, 834 and 352 ns at tt, ss_hot and
ff_cold, set by the reference core's start and the 150 ns of the regulator's reference filter. The
controller's bias-settle state lasts 256 reference cycles (1.024 µs) to cover it, so the band search
counts the ring on its settled rail. At tt the state has 114 ns to spare.

The supply jitter is the jitter that 1 mV rms of white noise on vdd from 10 kHz to 125 MHz adds to phi1d.
The model bench carries the noise to vreg through the measured rejection against frequency (with the
ring's draw at the lock point), to the ring's phase through its sensitivity to vreg, and shapes it as the
ring's own noise, worst of M = 16 and 24 at /4. It is kept out of the random jitter, which takes vdd as
quiet, and the two add in power (jitter_with_supply_ps, 2.648, 3.448 and 2.336 ps at tt, ss_hot and
ff_cold, model bench of [O]). The supply jitter is 0.119, 0.385 and 0.084 ps for each millivolt rms at
tt, ss_hot and ff_cold, so ss_hot, with the weakest rejection, again sets the worst case. The regulator's
own noise at vreg is a source of the random jitter (ring regulator, under Random jitter). With the ring
on vdd the same 1 mV rms added about 2.9, 3.2 and 4.1 ps (design review, row 52).

Supply steps and ripple
~~~~~~~~~~~~~~~~~~~~~~~

A step or ripple on vdd moves the ring by its pushing times the change, and the phase can leave the lock
window for some cycles without a slip. In lock such cycles are excursions as long as fewer than 32 come
in a row, and they set STATUS.excursion and leave the outputs running (see Lock detection). The logic
bench ran steps and 5 MHz ripple in lock at M = 16 and 24 on each corner's plant. Its plants are those of
the present blocks, from the model bench run [P] that mahclk/params names, with the ring moved by the
regulated rail's pushing (-0.021, -0.189 and -0.0032 MHz/mV at tt, ss_hot and ff_cold, PUSHING_MHZ_PER_MV
in mahclk/logic_tb.py, from supply bench runs by hand on the reference core with its triode share,
schematic, 2026-12-23, against -0.022, -0.19 and -0.0037 MHz/mV in [O]). Their figures are of the model,
run [O].

Every step tried, up to ±200 mV, and every 5 MHz ripple tried, up to ±70 mV, kept the outputs running on
all three plants at M = 16 and 24, and these are the largest sizes that the bench tries (steps of 35, 50,
70, 100, 140 and 200 mV up and down, ripple of 17, 25, 35, 50 and 70 mV). A step of ±35 mV, the whole ±5
% of the specification, left every cycle inside the window, and so did ripple of ±17 mV at 5 MHz (±8 mV
at ff_cold), under which the loop reached lock from a cold start and held it. On vdd the plants of the
earlier blocks kept only ±50 to ±140 mV of step and ±50 to ±70 mV of ripple, and a ±35 mV step put up to
22 cycles outside ([M]).

The plant moves the ring linearly with the supply. It knows nothing of the regulator's headroom, which at
ss_hot is about 100 mV, so steps down beyond that are held in the model but would put the regulator into
dropout in the circuit. No other ripple frequency was run, and no transistor run of a supply step or of
ripple has been made (see Limitations).

Doubled wire loads
------------------

ASAP7 has no rule decks for an analog layout, so no analog block of mahclk is drawn, and the estimated
wire loads of the schematics stand in for extraction (0.15 fF on every local net and stated estimates on
the longer ones). make wireload runs the ring, divider, pump, phases, model and lock benches at the three
corners with every wire load doubled. The table gives each row at the corner where its margin at wire = 2
is least, from [D], beside the same corner at wire = 1 from [O]. doc/wireload.rst gives every corner.
Every row held at wire = 2 at every corner but static_phase_error at ss_hot, 50.09 ps against 50 ps.

============================  ==========  =======  ========  ========  =========
Row                           Limit       Corner   wire = 1  wire = 2  Margin, 2
============================  ==========  =======  ========  ========  =========
ring_low_edge (GHz)           ≤ 4.0       ff_cold  3.311     3.240     0.760
ring_high_edge (GHz)          ≥ 6.0       ss_hot   7.629     6.914     0.914
band_overlap (%)              ≥ 30        ss_hot   84.53     30.01     0.006
band_landing (mV)             ≥ 0         ss_hot   9.084     0.761     0.761
drift_margin, own             ≥ 0         ss_hot   0.027     0.128     0.128
supply_pushing, own (MHz/mV)  ≤ 0.23      ss_hot   0.189     0.165     0.065
regulator_margin, own (°)     ≥ 45        ff_cold  80.11     80.00     35.00
divider_ratios                0           all      0         0         0
divider_ratios_rail, own      0           all      0         0         0
static_phase_error (ps)       ≤ 50        ss_hot   43.64     50.09     -0.09
reference_spur (dBc)          ≤ -32       ff_cold  -56.81    -44.62    12.62
lock_window, own              0           all      0         0         0
nonoverlap_gap (ps)           ≥ 15        ff_cold  24.52     31.64     16.64
half_rate_duty (%)            48 to 52    ss_hot   50.64     50.69     1.31
crossover_low (MHz)           ≥ 6         ss_hot   7.854     7.083     1.083
crossover_high (MHz)          ≤ 12        ff_cold  10.78     10.95     1.05
phase_margin (°)              ≥ 50        ss_hot   53.03     54.12     4.12
cold_start (µs)               ≤ 8         tt       5.123     5.123     2.877
random_jitter (ps)            ≤ 5         ss_hot   3.427     3.281     1.719
supply_jitter, own (ps)       ≤ 1         ss_hot   0.385     0.317     0.683
lock_corners                  1           all      1         1         0
model_agreement (%)           ≤ 20        ss_hot   4.99      5.86      14.14
power (mW)                    ≤ 15 at tt  tt       1.370     1.436     13.56
============================  ==========  =======  ========  ========  =========

The doubled loads take most from the ring's top and the band overlap, and from the pump at VLO. At
ss_hot the fastest band falls from 7.63 to 6.91 GHz, the band overlap from 84.5 to 30.0 % and the landing
margin from 9.08 to 0.76 mV, so the ring's bank is the first part that a drawn layout puts at risk. The
static phase error at ss_hot is set at VLO, where the pump's mismatch is 20.2 % at both wire loads, so
the 6.45 ps that it gains at wire = 2 come from the loaded detector and pump paths; the bench does not
separate their shares. The ring's gain flatness,
which has no row, rises to 19.74 % at tt and 22.31 % at ff_cold (listed under Limitations). The logic
bench and the flow were not run with doubled loads, because wire scales only the analog schematics'
estimates.

Crossings of the specification's ranges
---------------------------------------

Each block's shortest bench and the lock bench were run once, outside sign-off, at the four crossings
that the specification's ranges allow beyond the three corners, and the model bench later at the same
crossings. ss_cold is the ss process at 0.665 V and -40 °C with R and C +20 %, ff_hot_low the ff process
at 0.665 V and 125 °C with R and C -20 %, ss_passives_low ss_hot with R and C -20 %, and ff_passives_high
ff_cold with R and C +20 %. Every figure is from the schematic, or from the model on schematic
measurements, and the jitter is an estimate.

On the present blocks the ring, supply and pump benches and the divider at ss_cold have been run at the
crossings [Q]. The ring covers 4.0 to 6.0 GHz at each and the pump holds its rows, but the band landing
misses at ss_passives_low by 5.44 mV, where a slow band's local gain of 1.36 GHz/V leaves the landing
error of 112.7 MHz about 83 mV of the 79 mV below VMID. The plan asks for the landing at the three corners
and at ss_cold, where it holds. The ring regulator regulates at ss_passives_low with 100.2 mV of headroom,
the crossing at which the former reference core left it 22 mV. The supply bench stopped at ss_cold and
ff_passives_high on simulator failures in its own decks (doc/crossings.rst). At ss_cold the loop locked
on transistors (model error 5.77 %, 1.147 mW), but the model bench stopped on its preset deck, where the
filter sagged by 1.02 % of its step in the last tenth of the 200 ns run against a bound of 1 %, so the
crossover and jitter there are not known on these blocks.

=======================  ===========  =======  ==========  ===============  ================
Figure                   Limit        ss_cold  ff_hot_low  ss_passives_low  ff_passives_high
=======================  ===========  =======  ==========  ===============  ================
f_low (GHz)              ≤ 4.0        1.777    3.663       3.412            1.806
f_high (GHz)             ≥ 6.0        7.283    9.692       9.636            6.923
overlap (%)              ≥ 30         69.4     266.9       115.7            178.1
landing margin (mV)      ≥ 0          8.12     25.06       -5.44            36.01
drift margin             ≥ 0, own     0.027    0.709       0.407            0.363
gain flatness (%)                     16.76    10.51       21.47            10.28
vreg (V)                              0.5973   0.5559      0.5844           0.5535
supply pushing (MHz/mV)  ≤ 0.23, own  stopped  0.0429      0.124            stopped
regulator margin (°)     ≥ 45, own    stopped  89.8        96.5             stopped
headroom, 0.6 mA (mV)                 stopped  119.5       100.2            stopped
static phase error (ps)  ≤ 50         30.65    36.02       41.28            34.00
reference spur (dBc)     ≤ -32        -55.78   -55.97      -57.79           -54.85
window errors            0, own       0        0           0                0
ratio errors, VHI, rail  0            0, 0     not run     not run          not run
=======================  ===========  =======  ==========  ===============  ================

The table below is of the blocks before the ring's regulated rail (commits 3d3a0a3, 1143193, 169be48,
4cb6d7f and e961a72, doc/crossings.rst). The divider at three crossings and the phases, lock and model
benches at all four have not been run on the present blocks.

========================  =========  =======  ==========  ===============  ================  ========
Figure                    Limit      ss_cold  ff_hot_low  ss_passives_low  ff_passives_high  Runs
========================  =========  =======  ==========  ===============  ================  ========
f_low (GHz)               ≤ 4.0      1.691    3.652       3.328            1.965             [E]
f_high (GHz)              ≥ 6.0      7.125    9.912       9.610            7.687             [E]
overlap (%)               ≥ 30       89.0     353.0       144.7            325.1             [E]
landing margin (mV)       ≥ 0        14.3     42.1        5.7              63.7              [E]
drift margin              ≥ 0, own   0.073    0.526       0.273            0.468             [E]
gain flatness (%)                    23.1     8.7         19.5             4.3               [E]
ratio errors              0          0        0           0                0                 [E]
ratio errors at the rail  0, own     0        0           0                0                 [E], [G]
static phase error (ps)   ≤ 50       17.4     20.0        24.3             42.1              [E]
reference spur (dBc)      ≤ -32      -52.5    -46.1       -60.1            -43.4             [E]
window errors             0, own     0        0           0                0                 [E]
non-overlap gap (ps)      ≥ 15       35.63    29.96       42.13            24.41             [E]
duty, /2 (%)              48 to 52   50.623   49.664      50.644           50.292            [E]
locked                    1          1        1           1                1                 [E], [G]
model error (%)           ≤ 20       6.42     4.96        6.18             6.37              [E], [G]
crossover, lowest (MHz)   ≥ 6        6.60     8.41        7.53             8.10              [F]
crossover, highest (MHz)  ≤ 12       8.95     11.58       10.64            9.97              [F]
phase margin (°)          ≥ 50       56.6     56.2        55.8             54.8              [F]
cold start (µs)           ≤ 8        4.33     4.24        4.26             4.33              [F]
random jitter (ps)        ≤ 5        2.81     2.33        2.55             2.66              [F]
========================  =========  =======  ==========  ===============  ================  ========

Every crossing meets every row, the divider's rail row at ss_cold with the mended divider. At ss_cold the
divider first miscounted three ratios with the ring at the rail (22.3 GHz), and the prescaler and program
counter were mended for it. The ss_cold column gives the mended divider's rail count and its lock bench
run [G] (model error 6.42 %, 5.87 % before the mend). The other crossings were not run again with the
mended divider. The lowest crossover, 6.60 MHz at ss_cold, comes from M = 16 at the slow end of the
landing with the pump's down current, where the local gain has fallen to 1.58 GHz/V. This is where the
gain flatness listed under Limitations shows. At ff_passives_high the lock bench's trim sits at its floor
(0) with a gain of 6.87 GHz/V at the locking voltage, so that crossing has no trim left for a faster
ring. The largest static phase error, 42.1 ps at VHI at ff_passives_high, lies within the specification's
50 ps.

Plots
-----

.. figure:: plots/tuning_tt.png

   Ring frequency of all 64 bands at VLO, VMID and VHI with the tracker at its preset, at tt, with the
   ring on its regulated rail (0.5799 V). Ring bench, schematic, run [O], which gives 2.497 and 8.340 GHz
   for the lowest and highest frequencies, against 2.521 and 8.633 GHz in [A] with the ring on vdd.

.. figure:: plots/lock_tt.png

   vctrl, and fb's offset from the reference beside the model's, in the first settling run at tt, closed
   with fb 1 ns late. Lock bench of run [O], with the detector, pump, filter, bias and tracker on
   transistors and the ring and dividers behavioural (schematic), and the model. The run settled 151.5 ns
   after closing, and the model came within 2.91 % of it.

.. _phase noise plot:

.. figure:: plots/phase_noise_ss_hot.png

   Phase noise of phi1d by source at ss_hot, M = 16 with the post-divider at /4 (1.0 GHz), the worst case
   of the random jitter. Estimate from .noise and the ring's impulse sensitivity on the schematic, model
   bench of run [O]. The legend gives each source's jitter, the ring regulator's among them, and the
   supply line of 1 mV rms, which the total leaves out.

.. figure:: plots/controller.png

   The controller routed by the stock OpenROAD flow on the ASAP7 cells, metal 1 to 6, drawn from the
   flow's 6_final.gds by flow/draw.py. Run [N], make flow on the RTL of 0551b4c, with a bias-settle state of
   64 cycles. The routed design had 3,148 cells besides fill and tap cells and 378 µm² of design area at
   44 % utilisation. The flow bench of [O], on the present RTL, gives 3,198 cells and 377 µm² at
   44 %.

Limitations
-----------

mahclk is a pre-layout design on the predictive ASAP7 models. Its resistors and capacitors are ideal
elements with a ±20 % spread over the corners, among them the filter's 17 pF and the tracker's 40 pF, and
its wire loads are estimates. No analog block has been drawn or extracted, and the only layout is the
controller's, routed by the stock flow, whose own LVS step fails as installed and was not used. Mismatch
is simulated only in the phases bench (20 seeds of a 12 mV threshold offset), and the static phase error
is taken at nominal matching, as the specification asks.

The closed loop has been simulated on transistors only in the two-run form described above. Cold start,
calibration, tracking and every recovery have been run only on the model, with the controller's RTL on
Icarus. The controller's RTL and the transistor blocks have not been simulated together, and the lock
bench chooses its band and trim by the same search and trim rule written in Python. Random jitter is an
estimate with an ideal reference and a quiet vdd, whose shares are given apart ([O]). The bring-up code
has run only against the model, through the logic bench's bridge, and its unlock rate, restart and
excursion count only against the stand-in controllers of its test. The fractional mode in the
architecture plan is not built, and only the integer modes above exist.

The supply step and ripple figures come from the loop model with the ring's DC pushing measured on the
schematic, on plants measured on the present blocks [P], and the plant knows nothing of the regulator's
headroom. No transistor run of a supply step or of ripple has been made. The ring regulator is free of
dropout at 0.665 V at the three corners only by the headroom figures under Supply rejection, measured at
ss_hot and inferred at tt and ff_cold. Its DC rejection at ss_hot is 0.091 (0.20 with 0.6 mA), the
weakest corner, where the pass works with about 100 mV across it and the loop's gain at low frequencies
is 6. With every wire load doubled the static phase error at ss_hot is 50.09 ps, over the limit, and
the band overlap (30.0 %) and landing margin (0.76 mV) at ss_hot keep almost none ([D]). At the ss, 125 °C
crossing with R and C -20 % the band landing misses by 5.44 mV ([Q]). The divider at three crossings and
the phases, lock and model benches at every crossing have not been run on the present blocks.

On the regulated rail the drift margin at ss_hot is 0.027 and the landing margin 9.1 mV, the thinnest
margins of the ring's rows, and the static phase error at ss_hot is 43.6 ps against the specification's
50 ps. The start-up of the rail at tt, 910 ns, leaves 114 ns of the 1.024 µs bias-settle state. The
ring's gain flatness lies within the plan's ±15 % at the three corners, at 14.23 % at tt, but not in the
cases listed below.

A frequency walk of about 0.1 % (a stuck control voltage, for example) crosses the whole lock window
within one 64-cycle block, so it can be taken for lock once, with out_en high for at most 98 cycles,
before the drift rule gates it and the repeated loss calibrates from the start. In the logic bench of [O]
out_en did not rise again after the drift gated it, at 0.1 % or at 1 % fast.

signoff/pending also lists the two items below, each with its best figures.

Varactor flavour
~~~~~~~~~~~~~~~~

The ring's three varactors are SLVT devices, while every other device is LVT. Three LVT attempts on the
ring as it was on vdd, before the regulated rail (ring bench at tt, ss_hot, ff_cold and the ss, -40 °C
crossing, on clones with each change applied, 2026-12-22, run folders not kept) each missed a row or left
it without margin.

============================  ====================================================================================  ====================================
Attempt                       Best figures                                                                          Record
============================  ====================================================================================  ====================================
Presets lower on the ladder   With VLO and VMID at 0.20 and 0.36 of vdd every ring figure held (least landing       doc/failures/ring-lvt-ladder.rst
                              margin 33.1 mV, drift_margin 0.370), but static_phase_error was 61.01 ps at ss_hot,
                              set at VLO where the pump's sink has 0.131 V. With 0.255 and 0.37 the pump held
                              (47.16 ps), but the least landing margin was 6.2 mV and drift_margin at ss was not
                              measured, because the tracker sweep found no operating point.
PMOS LVT varactor             drift_margin -0.617 at best, gain flatness 50 % at the crossing                       doc/failures/ring-lvt-pmos.rst
Source follower               Source and drain on an LVT follower from vctrl. Every figure held at the three        doc/failures/ring-lvt-follower.rst
                              corners (least drift_margin 0.062), but the crossing run stopped on a ring still
                              settling, and the loop model lacks the follower's pole and noise.
============================  ====================================================================================  ====================================

A vdd-referenced LVT step is flat when cold only with VMID at or below about 0.37 of vdd, and the landing
reach of about 70 mV below VMID then puts VLO where the present pump's currents no longer match.

Ring gain flatness
~~~~~~~~~~~~~~~~~~

The architecture plan (section Loop) asks that the ring's local gain at VMID stay within ±15 % over VMID
± the landing error. On the regulated rail the change is 14.23 % at tt, just inside that, and 9.91 and
11.42 % at ss_hot and ff_cold ([O]). VMID at 0.415 of the top was chosen with the ring bench at tt and
ss_hot between two bounds. VLO, 0.135 of the top below it, must stay at 0.28 of the top for the pump's
sink, and VMID at 0.43 cost drift_margin at ss_hot (doc/failures/supply-ring-on-rail.rst). The crossover
rows hold at the three corners with this spread (7.85 to 10.86 MHz, [O]). The change exceeds ±15 % in
the cases below, on the present blocks.

==========================================  ============  ======
Case                                        Gain change   Run
==========================================  ============  ======
ss, 0.665 V, -40 °C (ss_cold)               16.76 %       [Q]
ss with R and C -20 % (ss_passives_low)     21.47 %       [Q]
tt, every wire load doubled                 19.74 %       [D]
ff_cold, every wire load doubled            22.31 %       [D]
==========================================  ============  ======

With doubled loads the crossover rows hold (least 7.08 MHz at ss_hot, [D]). On the blocks before the
regulated rail they held at the four crossings, with a least crossover of 6.60 MHz at ss_cold for M = 16
([F]); the model bench has not been run at the crossings on the present blocks. Of the LVT attempts the two ladders gave 11.4 and 14.6 % at the ss, -40 °C crossing, and
neither was adopted.
