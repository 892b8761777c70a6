=================================
Chopper instrumentation amplifier
=================================

The ccia is a fully differential, capacitively coupled chopper instrumentation
amplifier for resistive bridge sensors. It follows Fan, Sebastiano, Huijsing
and Makinwa, "A 1.8 uW 1 uV-offset capacitively-coupled chopper
instrumentation amplifier in 65 nm CMOS" (IEEE Journal of Solid-State
Circuits, July 2011), without the ripple-reduction and DC-servo loops. The
input chopper CH1 moves the bridge signal up to the 100 kHz chopping
frequency. Input capacitors of 64 MIM units and feedback capacitors of 2 units
on each side set the gain to 32. The feedback chopper CH2 returns the output
to the feedback capacitors, and CH3 demodulates the first-stage output at the
Miller nodes of the second stage.

The ccia is not built yet. When you build or change it, keep the rules
below on the clock, the reset, the start-up measurement and the corners,
because each one closes a case in which the block would fail a row of its
specification. The four cases they close are S1 to S4 in "Design review".

Ports
=====

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - ground
   * - INP, INN
     - input
     - bridge signal Ud, common mode 0.9 V, about 300 kOhm per side
   * - OUTP, OUTN
     - output
     - 32 x Ud, differential
   * - EN
     - input
     - Enable. The block is powered down while EN is low.
   * - RST
     - input
     - Reset request. The internal reset is asserted while RST is high.
   * - CLK
     - input
     - 200 kHz clock, divided by two on chip into the 100 kHz chopping phases

Clock and duty cycle
====================

The two chopping phases are taken from a divide-by-two of CLK, and the
non-overlap generator and drivers work from the divided signal. Each phase
then lasts one CLK period whatever the CLK duty cycle is. You must not drive
the choppers from CLK directly. A phase imbalance turns the first-stage offset
into a square wave with a mean of (2D - 1) times the offset at CH3, where D is
the duty cycle, and the loop cancels that mean at the input. At 51 % duty a
1 mV first-stage offset leaves 20 uV at the chopper output, about 24 uV
input-referred with Ct/Cin = 1.22 (Ct is the total capacitance at an OTA
input). That alone exceeds the 20 uV offset row.

The offset bench runs once more with a 40 % duty CLK, and the row must hold
there too.

Reset, enable and power-down
============================

The internal reset is asserted while EN is low, while RST is high, and after
EN rises until a power-on detector reports both bias and VCMI ready. The hold
applies whatever RST does. Without it, raising EN with RST already low
releases the reset before the bias and VCMI have started, and the
pseudo-resistors then take seconds to lift the OTA inputs from near VSS.
The table gives the four states of the block.

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 16 56

   * - State
     - EN
     - RST
     - Internal reset
     - What is held
   * - power-down
     - low
     - either
     - asserted
     - Every current is off through the power switches. VCMI is tied to VSS
       and the OTA inputs to VCMI.
   * - power-on
     - high
     - either
     - asserted until bias and VCMI are ready
     - As in reset, while the bias starts and the low-impedance VCMI source
       settles.
   * - reset
     - high
     - high
     - asserted
     - The OTA inputs are tied to VCMI. Each Cfb is shorted with its bottom
       plate on VCMI and CH2 open. CH1 holds both Cin bottom plates at the
       input common mode with no differential charge.
   * - run
     - high
     - low
     - released
     - Nothing. CH1, CH2 and CH3 start together on one edge of the divided
       clock.

The start-up bench raises EN at t = 0 and holds RST high for 2 us. A second
burst run keeps RST low throughout, so that the power-on hold alone has to
bring the block out of reset.

Start-up measurement
====================

The startup row reports the last time the sliding one-period mean of the
output leaves the 0.1 % band around its final value. A block that settles to
a wrong value can pass that test. In case S3 of "Design review", at ss_cold,
VCMI is at 0.4 V when RST falls at 2 us, well below the 0.70 V the n input
pair needs. The output then lies flat at a wrong level and reads as settled
early. The burst measurement therefore fails unless the mean output at the
end of the burst is within 1 % of 32 x Ud, which is the tolerance of the gain
row.

Corners
=======

CI runs the benches only at tt, ss_cold and ff_hot. Before each release,
every bench of every block also runs outside CI at the other crossings of
process, supply, temperature and passive corners, not only the shortest
bench, and each miss is listed as a pending row. The noise row shows why. The
reference current goes as 1/R, and the only hot corner in CI has low
resistors. With a high-to-low resistor ratio of 1.3, a noise of 57 nV/rtHz at
ff_hot becomes 57 x sqrt(1.3) = 65 nV/rtHz at 125 C with high resistors,
above the 60 nV/rtHz noise row.
