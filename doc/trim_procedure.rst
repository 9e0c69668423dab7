Production trim procedure
=========================

1 Trim condition
----------------

Every part is trimmed once in production by the trim state machine
(trim_sar). During the search the state machine drives TRIM4..TRIM0 and
SEARCH of the comparator and reads OUT on its cmp input, and it ends on the
code that brings the offset nearest to zero. The 5-bit code is then stored
outside the macro and driven back on TRIM4..TRIM0 in the field.

The tester holds the conditions in the table below from before the search
starts until the check of section 5 is over.

================  ==========================================================
Quantity          Value
================  ==========================================================
VDD               1.8 V
Temperature       27 C
INP, INN          shorted together at 0.9 V
Source impedance  1 kOhm on each input, 10 MOhm at most (section 1.1)
IBIAS             1 uA, sunk by the macro
PD                low from at least 5 us before start rises (section 2)
clk               5 kHz
================  ==========================================================

1.1 Source impedance
~~~~~~~~~~~~~~~~~~~~

Every testbench drives INP and INN through 1 kOhm each. The inputs draw
no DC current in the kit's models, so a source impedance acts only through
the settling of the inputs against their own capacitance during each
trial. The trim testbench was run again with 10 MOhm and 100 MOhm on each
input, with the results in the table below (20 mismatch samples at tt,
``make source-impedance``, run on commit 5fe7177, before the DAC's outputs
were cascoded, and not run again since).

=============  ======================  ====================  ===================
Source         Codes against 1 kOhm    Offset after trim     Largest offset over
                                       at 0.9 V              three common modes
=============  ======================  ====================  ===================
1 kOhm         (reference)             0.01 to 0.35 mV       0.05 to 1.65 mV
10 MOhm        all 20 equal            0.01 to 0.35 mV       0.05 to 1.65 mV
100 MOhm       5 of 20 one code away   0.01 to 0.73 mV       0.05 to 1.71 mV
=============  ======================  ====================  ===================

Each input presents 0.60 pF to 0.88 pF at 100 kHz and 0.68 pF to 0.70 pF
at 1 MHz at the trim condition (tt, ss and ff), so 10 MOhm gives a time
constant of at most 8.8 us against the 200 us that each trial is given.
The tester's own capacitance at the pins adds to the macro's, so the
source impedance times the whole capacitance on each pin must stay within
8.8 us.
The SKY130 models have gate current switched off (igcmod and igbmod are
0), so gate leakage is not covered by these runs.

2 Power-up and wake-up
----------------------

PD must be held high while VDD ramps up. The DAC line's fast start runs at
a power-up with PD low only when the ramp ends within the length of its
timers. Once VDD has settled at 1.8 V, PD is lowered.

The part must be awake before the search takes its first answer. The rows
in the table below (CI run of commit f827d95) bound the wake-up time, so
start must not rise until PD has been low for 5 us, the specification's
wake-up limit.

==================  ===========================================  ==========  ======
Row                 Condition                                    Worst       Limit
==================  ===========================================  ==========  ======
wakeup              20 mV overdrive, ss_cold                     3.78 us     5 us
wakeup_trimmed      5 mV, codes 0 and 31, 20 samples at tt and   4.61 us     5 us
                    ss_cold
dac_line_settled    DAC line 5 us after PD falls, 20 samples     1.85 mV     4 mV
                    at tt and ss_cold
==================  ===========================================  ==========  ======

The first answer of the search is sampled three clock periods after the
first clock edge that sees start high, at least 600 us after start rises,
so the 5 us rule leaves a wide margin.

3 Search
--------

3.1 Ports of the state machine
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The state machine has the ports below.

=========  =========  ==============================================================
Port       Direction  Function
=========  =========  ==============================================================
clk        input      5 kHz clock, rising edge
rst_n      input      asynchronous reset, active low: code 16, search and done low
start      input      a rising edge starts a search, through a two-flop synchroniser
cmp        input      comparator OUT, through a two-flop synchroniser
search     output     high during the search, drives SEARCH
done       output     rises at the end of the search, low again at the next start
code[4:0]  output     trim code, drives TRIM4..TRIM0
=========  =========  ==============================================================

3.2 Sequence
~~~~~~~~~~~~

rst_n is pulsed low and released before start rises. start may come from
the tester's own clock, because it passes a two-flop synchroniser, and it
is held high until done rises. Counting the first clock edge that sees
start high as edge 1, the search runs as in the table below.

==========  ===============================================================
Clock edge  Event
==========  ===============================================================
1, 2        start passes the synchroniser
3           search (SEARCH) rises and code 16 is tried
4           OUT is sampled for bit 4
6           bit 4 is decided and bit 3 is tried
9, 12, 15   bits 3, 2 and 1 are decided, each with the next bit tried
18          bit 0 is decided, search falls and done rises
==========  ===============================================================

Each bit takes three clock periods. The trial code is applied at one edge,
OUT is sampled one period (200 us) later, and the bit is decided at the
edge after the synchroniser's second flop holds that answer. A bit is
cleared when OUT was high at its sample and kept when OUT was low. done
rises 17 clock periods (3.4 ms) after edge 1, which is 3.4 ms to 3.6 ms
after start rises. A start that changes close to a clock edge can be
missed by the first synchroniser flop at that edge, which delays the
search by one period. A tester that does not watch done therefore reads
the code no earlier than 3.8 ms after start rises.

While search is high the DAC adds half a step to the correction, so the
search ends on the code nearest zero offset instead of truncating. TRIM4..
TRIM0 and SEARCH must not be driven by the tester during the search.

A rising edge of start during a search is ignored. A new search needs
start to be low for at least two clock periods before it rises again.

The trim testbench runs the same sequence with the clock's first rising
edge at 100 us, rst_n released at 250 us and start raised at 260 us. done
rises at 3.7 ms and the code is read at 3.85 ms.

4 Storing the code
------------------

After done rises, code[4:0] holds its value until the next start or
reset. The code is offset binary: 16 gives no correction and each step
moves the offset by about 0.75 mV at the trim condition. The code is
written to the microcontroller's trim register or to fuses. In the field
TRIM4..TRIM0 are driven from the stored code and SEARCH is held low, which
is the condition of the specification's trimmed offset rows.

5 Check of the trimmed part
---------------------------

The stored code is driven on TRIM4..TRIM0 with SEARCH low, and the trim
condition is otherwise kept. The tester applies the two inputs below in
turn at 0.9 V common mode and reads OUT after each has been held for one
clock period (200 us), the settling time that every trial of the search
was given.

=============  ============
INP - INN      OUT
=============  ============
+1.5 mV        high
-1.5 mV        low
=============  ============

A part that passes both has a trimmed offset within the specification's
1.5 mV at the trim condition. The overdrive bench's fit puts the delay at
1 mV overdrive, which a part trimmed to 0.5 mV sees in the check, near
3.7 us at tt and at most 4.8 us at any corner (``make overdrive-delay`` on
commit f827d95). That is well within the clock period, although 1 mV
lies below the fit's range of 2 mV to 50 mV.

6 Rejects
---------

A part is rejected on any of the conditions in the table below.

=================================  ==========================================================
Condition                          Meaning
=================================  ==========================================================
done still low 3.8 ms after start  the state machine, its clock or its reset failed
code 0 or 31                       raw offset past the DAC's range of about -12 mV to
                                   +11.25 mV at the trim condition
OUT wrong in the check             trimmed offset above 1.5 mV
=================================  ==========================================================

A search that reaches an end code stops there however far the raw offset
lies beyond it, so the trimmed offset of such a part is not bounded. At the
nominal step of 0.75 mV a part within the specification's untrimmed limit
of 10 mV either side ends on a code from 3 to 29.

7 Results
---------

The trim testbench runs the procedure of section 3 on the extracted core,
with its inputs through 1 kOhm. Its results over 20 mismatch samples at tt
(``make trim-offsets`` on commit f827d95) are given in the table below.

=========================================  ===================
Figure                                     Result
=========================================  ===================
Codes found                                13 to 21
Offset after trim at 0.9 V                 0.01 to 0.37 mV
Largest offset over 0.1 V, 0.9 V, 1.7 V    0.11 to 1.25 mV
=========================================  ===================

The distribution of these offsets is plotted in the datasheet's trimmed
offset histogram.
