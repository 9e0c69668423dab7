# ---------------------------------------------------------------------------
# blocks.py  Deck pieces and ngspice runs shared by the benches
# ---------------------------------------------------------------------------
import re
import subprocess

LSB_GUESS = 0.75e-3

# Supplies, bias mirror and inputs of the benches that bisect a trip point.
FIXTURE = """\
* supplies
VDD     vdd   0  {supply}
VBENCH  vdd_b 0  {supply}

* reference mirror
IREF    pref  0  1u
XMB1    pref  pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2    ibias pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs through 1 kOhm
VCM     inn_s 0      0.9
VID     inp_s inn_s  0
RIP     inp_s inp    1k
RIN     inn_s inn    1k
VPD     pd    0      0
"""

DUT = """\
XDUT vdd 0 inp inn ibias pd trim4 trim3 trim2 trim1 trim0 search out comparator
XL1  out 0 0 vdd_b vdd_b load1 sky130_fd_sc_hd__inv_1
XL2  out 0 0 vdd_b vdd_b load2 sky130_fd_sc_hd__inv_1
"""


# Trim search through d_cosim, bit order in rtl/trim_sar_cosim.sv.
SEARCH_LOGIC = """\
* 5 kHz clock, reset across the first edge, start at 260 us
VCLK    clk   0  pulse(0 {supply} 100u 10n 10n 100u 200u)
VRST    rst_n 0  pwl(0 0 250u 0 250.01u {supply})
VSTART  start 0  pwl(0 0 260u 0 260.01u {supply})

* trim state machine, bit order in rtl/trim_sar_cosim.sv
Alogic_in  [clk rst_n start out] [clk_d rst_n_d start_d cmp_d] logic_in
Asar       [clk_d rst_n_d start_d cmp_d]
+          [search_d done_d trim4_d trim3_d trim2_d trim1_d trim0_d] trim_sar
Alogic_out [search_d done_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+          [search_a done trim4_a trim3_a trim2_a trim1_a trim0_a] logic_out
.model logic_in  adc_bridge in_low={0.3*supply} in_high={0.7*supply}
.model trim_sar  d_cosim simulation="{root}/build/cosim/trim_sar_cosim.so"
.model logic_out dac_bridge out_low=0 out_high={supply} out_undef={supply/2}
+ t_rise=10n t_fall=10n
"""


# The search's code and done, read once the search is over.
SEARCH_READ = """\
* live search at the trim condition
option temp={search_temp}
tran 1u {stop}
let half = {search_supply} / 2
meas tran done_v find v(done) at={read_at}
meas tran p4 find v(trim4) at={read_at}
meas tran p3 find v(trim3) at={read_at}
meas tran p2 find v(trim2) at={read_at}
meas tran p1 find v(trim1) at={read_at}
meas tran p0 find v(trim0) at={read_at}
let done_bit = done_v gt half"""


def search_read(**values):
    return SEARCH_READ.format(**values)


def fixture(supply):
    return FIXTURE.format(supply=supply)


def search_logic(root):
    return SEARCH_LOGIC.replace("{root}", str(root))


# Each op starts a new plot and drops the vectors of the last one, so every
# value that outlives an op is kept in a variable. The window is centred on
# the trip point that the nominal step predicts from the code-16 one.
TRIP = """
* trip {name}: {vcm} V, code {code}, search {search}
alter VCM dc={vcm}
let bits = {code}
alter VT4 dc = $level * floor(bits / 16)
alter VT3 dc = $level * (floor(bits / 8) - 2 * floor(bits / 16))
alter VT2 dc = $level * (floor(bits / 4) - 2 * floor(bits / 8))
alter VT1 dc = $level * (floor(bits / 2) - 2 * floor(bits / 4))
alter VT0 dc = $level * (bits - 2 * floor(bits / 2))
alter VSE dc = $level * {search}
let centre = {centre} - (bits - 16) * {lsb}
let low = centre - {reach}
let high = centre + {reach}
set low = "$&low"
set high = "$&high"
alter VID dc=$low
op
let below = v(out) lt $half
set below = "$&below"
alter VID dc=$high
op
let above = v(out) gt $half
set above = "$&above"
if ($below eq 0) or ($above eq 0)
  echo "trip {name} window $low $high not crossed"
else
  set count = 0
  while $count lt {halvings}
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter VID dc=$middle
    op
    let side = v(out) gt $half
    if side
      set high = "$middle"
    else
      set low = "$middle"
    end
    let count = $count + 1
    set count = "$&count"
  end
  let trip = ($low + $high) / 2
  set trip_{name} = "$&trip"
  let pins = v(trim4) + v(trim3) + v(trim2) + v(trim1) + v(trim0) + v(search)
  echo "trip {name} $&trip pins $&pins"
end
"""

TRIP_LINE = re.compile(r"^trip (\w+) (\S+) pins (\S+)\s*$")


def trip(name, vcm, code, search=0, centre="0", reach=20e-3, halvings=14):
    return TRIP.format(name=name, vcm=vcm, code=code, search=search, centre=centre,
                       lsb=LSB_GUESS, reach=reach, halvings=halvings)


def read_trips(text, points, vdd, held=None):
    """Trip points by name; a missing, doubled, uncrossed or wrongly driven one fails."""
    found = {}
    for line in text.splitlines():
        if line.startswith("trip ") and "not crossed" in line:
            raise ValueError(line.strip())
        match = TRIP_LINE.match(line)
        if not match:
            continue
        name, value, pins = match.groups()
        if name in found:
            raise ValueError(f"trip {name} printed twice")
        found[name] = (float(value), float(pins))

    # The pins' sum tells that the code and SEARCH of each point were driven.
    trips = {}
    for name, code, search in points:
        if name not in found:
            raise ValueError(f"no trip point for {name}")
        value, pins = found[name]
        code = held if code == "held" else code
        wanted = vdd * (bin(code).count("1") + search)
        if abs(pins - wanted) > 0.05 * vdd:
            raise ValueError(f"trip {name}: pins sum to {pins:.3f} V, not {wanted:.3f} V")
        trips[name] = value
    return trips


def run(deck, folder, name):
    """Writes NAME.sp in folder, runs it and keeps NAME.log; a failed run raises."""
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice exited with {done.returncode}; see {folder / name}.log")
    return done.stdout
