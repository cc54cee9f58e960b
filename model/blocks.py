"""Block runs in ngspice that give the model its parameters at one corner and mismatch sample.

The DAC run holds the extracted cdac with both top-plate resets open (their off switches on the
top nodes) and the comparator's inputs on M, every DAC node on a source. The comparator run holds
the comparator and trim array on the top-plate reset level, timed and analysed by the noise
bench's method.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .dac import BOTTOMS, TOPS, Dac
from .converter import Comparator, TRIM_CODES

FREQUENCY = 1e6
# the trim units' plates hang on off switches that leak at fast_hot, so their capacitance is read
# at about the rate of the 2 to 4 ns integration, not at the dac's
TRIM_FREQUENCY = 100e6
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""
NUMBER = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BlockRunError(RuntimeError):
    pass


def source_name(node):
    return f"v_{node}"


DAC_DECK = """model block run: dac capacitance
.include {header}
.include {netlist}
* the hold state leaves the top reset's gate_m and low_rail floating at dc, so the operating point
* failed at slow_cold without a shunt. 1 TOhm is 1e-6 of the susceptance read at 1 MHz.
.option noinit rshunt=1e12

* every dac node on a source, tops at the reset level, top-plate resets open
vsupply vdd 0 {{vdd}}
{dac_sources}
vreset rst_top 0 0
vreset_level reset_level 0 {{vrst}}
xrp top_mp top_lp rst_top reset_level vdd 0 top_reset
xrn top_mn top_ln rst_top reset_level vdd 0 top_reset
xdac top_mp top_lp top_mn top_ln {bottoms} 0 cdac
xload top_mp top_mn vdd idle_p idle_n idle_dip idle_din vdd 0 comparator
cw_mp top_mp 0 10f $ frontend wire, top_mp to comparator
cw_mn top_mn 0 10f $ frontend wire, top_mn to comparator

.control
set num_threads=1
{dac_runs}
rusage time
.endc
.end
"""

COMPARATOR_DECK = """model block run: comparator offset, trim and noise
.include {header}
.include {netlist}
.option noinit
.csparam supply={{vdd}}
.csparam reset_level={{vrst}}

vsupply vdd 0 {{vdd}}

* top nodes at the reset level +- 0.5 mV, with the dac's 2.2 pF
vinp_source inp_in 0 {{vrst + 0.0005}}
rinp inp_in inp 10 noisy=0
cinp inp 0 2.2p
vinn_source inn_in 0 {{vrst - 0.0005}}
rinn inn_in inn 10 noisy=0
cinn inn 0 2.2p
vclkb clkb 0 pwl(0 {{vdd}} 10n {{vdd}} 10.1n 0)
xcmp inp inn clkb outp outn di_p di_n vdd 0 comparator
xtrim di_p di_n trim5 trim4 trim3 trim2 trim1 trim0 search vdd 0 trim_array
cop outp 0 2f
con outn 0 2f
vt5 trim5 0 {{vdd}}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vsearch search 0 0

* di held for the operating point only: 1 TOhm in the transient, 1 mOhm after it
rhp di_p hold_p 1e12 noisy=0
rhn di_n hold_n 1e12 noisy=0
vhp hold_p 0 dc 0
vhn hold_n 0 dc 0

* the early-reset hold is bistable at a dc point with clkb low: 1 kOhm clears it for the
* operating point, 1 TOhm in the transient
rclear xcmp.stop 0 1e12 noisy=0
hsp sense_p 0 vhp 1k
hsn sense sense_p vhn -1k

.control
set num_threads=1
{shift}
let half = supply / 2
let t_int = 0
let v_hold = 0
let total = 0
let k = 0

* integration time
save v(clkb) v(xcmp.lat_p) v(xcmp.lat_n) v(di_p)
tran 0.05n 40n
meas tran t_fall when v(clkb) = $&half fall=1
let lat_mean = (v(xcmp.lat_p) + v(xcmp.lat_n)) / 2
meas tran t_lat when lat_mean = 0.1 rise=1
let t_int = t_lat - t_fall
meas tran v_end find v(di_p) at=$&t_lat
let v_hold = v_end / 2
print t_int v_hold

* operating point halfway through integration
alter vclkb dc = 0
alter vinp_source dc = reset_level
alter vinn_source dc = reset_level
alter vhp dc = $&v_hold
alter vhn dc = $&v_hold
alter rhp resistance = 1m
alter rhn resistance = 1m
alter rclear resistance = 1k
save all
op
let sense_offset = v(sense)
let side_current_p = abs(i(vhp))
let side_current_n = abs(i(vhn))
print sense_offset side_current_p side_current_n

* di capacitance at both end codes
{trim_runs}

* gain from the top-plate difference to the sensed current, and its noise
alter vt5 dc = supply
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vinp_source acmag = 0.5
alter vinn_source acmag = 0.5
alter vinn_source acphase = 180
ac dec 40 100 100g
let gain = v(sense) / (v(inp) - v(inn))
let gain_dc = real(gain[0])
print gain_dc
noise v(sense) vinp_source dec 40 100 100g 1
setplot previous
let f = frequency
let output_sq = 0 * f
{noise_sum}
let x = pi * f * t_int
let window = (sin(x) / x) ^ 2
let density = output_sq / abs({ac_plot}.gain) ^ 2 * window
let points = length(f)
let total = 0
let k = 1
while k < points
  let total = total + 0.5 * (density[k] + density[k - 1]) * (f[k] - f[k - 1])
  let k = k + 1
end
let noise_v = sqrt(total)
print noise_v
rusage time
.endc
.end
"""

COMPARATOR_PMOS = ("xtail", "xinp", "xinn", "xcip", "xcin", "xlp", "xln", "xinvs.xp0", "xinvr.xp0",
                   "xsrp.xp0", "xsrp.xp1", "xsrn.xp0", "xsrn.xp1", "xreset.xp0", "xreset.xp1")
COMPARATOR_NMOS = ("xnp", "xnn", "xrdp", "xrdn", "xrlp", "xrln", "xinvs.xn0", "xinvr.xn0",
                   "xsrp.xn0", "xsrp.xn1", "xsrn.xn0", "xsrn.xn1", "xreset.xn0", "xreset.xn1")
TRIM_NMOS = tuple(f"xsp{bit}" for bit in range(5, -1, -1)) + tuple(f"xsn{bit}" for bit in range(5, -1, -1)) \
    + ("xss",) + tuple(f"xinv{bit}.xn0" for bit in range(5, -1, -1))
TRIM_PMOS = tuple(f"xinv{bit}.xp0" for bit in range(5, -1, -1))


def noise_sum():
    lines = []
    for instance, devices in (("xcmp", COMPARATOR_PMOS), ("xcmp", COMPARATOR_NMOS),
                              ("xtrim", TRIM_NMOS), ("xtrim", TRIM_PMOS)):
        kind = "pmos" if devices in (COMPARATOR_PMOS, TRIM_PMOS) else "nmos"
        for device in devices:
            lines.append(f"let output_sq = output_sq + onoise_n.{instance}.{device}.nsg13_lv_{kind} ^ 2")
    return "\n".join(lines)


def dac_runs():
    """One ac run for each top node. Its charge on every source gives that node's row of the
    capacitance matrix, since the matrix is symmetric. Only the imaginary part is read, because the
    M reset switch is not held below ground in an operating point and conducts there."""
    lines = []
    nodes = TOPS + BOTTOMS
    for driven, top in enumerate(TOPS):
        lines.append(f"alter {source_name(top)} acmag = 1")
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for index, node in enumerate(nodes):
            lines.append(f"let c_{driven}_{index} = -imag(i({source_name(node)})) / (2 * pi * {FREQUENCY:g})")
        lines.append(" ".join(["print"] + [f"c_{driven}_{index}" for index in range(len(nodes))]))
        lines.append(f"alter {source_name(top)} acmag = 0")
    return "\n".join(lines)


def trim_runs():
    lines = []
    for code, level in ((63, "supply"), (0, "0")):
        for bit in range(6):
            lines.append(f"alter vt{bit} dc = {level}")
        for side in ("p", "n"):
            lines.append(f"alter vh{side} acmag = 1")
            lines.append(f"ac lin 1 {TRIM_FREQUENCY:g} {TRIM_FREQUENCY:g}")
            lines.append(f"let cdi_{side}_{code} = -imag(i(vh{side})) / (2 * pi * {TRIM_FREQUENCY:g})")
            lines.append(f"print cdi_{side}_{code}")
            lines.append(f"alter vh{side} acmag = 0")
    return "\n".join(lines)


def dac_deck(header, netlist):
    sources = []
    for node in TOPS + BOTTOMS:
        level = "{vrst}" if node in TOPS else "0"
        sources.append(f"{source_name(node)} {node} 0 dc {level} ac 0")
    return DAC_DECK.format(header=header, netlist=netlist, dac_sources="\n".join(sources),
                           bottoms=" ".join(BOTTOMS), dac_runs=dac_runs())


def comparator_deck(header, netlist, input_shift=0.0):
    shift = ""
    if input_shift:
        # the same threshold shift as the whole-circuit run, on the inner device
        shift = ("let delvto_drawn = @n.xcmp.xinn.nsg13_lv_pmos[delvto]\n"
                 f"alter @n.xcmp.xinn.nsg13_lv_pmos[delvto] = delvto_drawn + {input_shift:g}")
    # ac plots are numbered in run order: four di runs, then the gain
    return COMPARATOR_DECK.format(header=header, netlist=netlist, trim_runs=trim_runs(),
                                  noise_sum=noise_sum(), shift=shift, ac_plot="ac5")


def parse(text):
    values = {}
    for line in text.splitlines():
        found = NUMBER.match(line)
        if found:
            values[found.group(1)] = float(found.group(2))
    return values


class BlockResults:
    def __init__(self, values, reference, reset_level):
        self.values = values
        self.reference = reference
        self.reset_level = reset_level

    def need(self, name):
        if name not in self.values:
            raise BlockRunError(f"the block runs printed no {name}")
        value = self.values[name]
        if not np.isfinite(value):
            raise BlockRunError(f"the block runs printed {name} = {value}")
        return value

    def dac(self):
        nodes = TOPS + BOTTOMS
        matrix = np.array([[self.need(f"c_{driven}_{index}") for index in range(len(nodes))]
                           for driven in range(len(TOPS))])
        top_top = matrix[:, :len(TOPS)]
        if np.any(np.diag(top_top) <= 0):
            raise BlockRunError("a top node has no positive capacitance")
        top_top = (top_top + top_top.T) / 2
        return Dac(top_top, matrix[:, len(TOPS):], self.reference, self.reset_level)

    def comparator(self):
        """Offset at every trim code from the integration-phase currents and di capacitances.

        di rises at I/C on each side, so the two sides balance where I_p / C_p = I_n / C_n. Taken
        about the means of both currents and both capacitances, a capacitance difference acts as a
        current difference of I dC / C. The P bank follows the code and the N bank its complement.
        """
        sense = self.need("sense_offset")
        current = (self.need("side_current_p") + self.need("side_current_n")) / 2
        gain = self.need("gain_dc")
        if gain == 0:
            raise BlockRunError("the comparator shows no gain")
        codes = np.arange(TRIM_CODES)
        p_low, p_high = self.need("cdi_p_0"), self.need("cdi_p_63")
        n_low, n_high = self.need("cdi_n_0"), self.need("cdi_n_63")
        capacitance_p = p_low + (p_high - p_low) * codes / (TRIM_CODES - 1)
        capacitance_n = n_low + (n_high - n_low) * codes / (TRIM_CODES - 1)
        mean = (capacitance_p + capacitance_n) / 2
        effective = sense - 1000 * current * (capacitance_p - capacitance_n) / mean
        offsets = effective / gain

        # before trim: the banks balanced, halfway between codes 31 and 32
        raw = (offsets[31] + offsets[32]) / 2
        return Comparator(raw, offsets, self.need("noise_v"))


def simulate(folder, name, text, ngspice):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BlockRunError(f"ngspice exited with {result.returncode}; see {folder / (name + '.log')}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered:
            raise BlockRunError(f"ngspice, {name}: {line.strip()}")
    return parse(result.stdout)


def run(header, netlist, folder, reference, reset_level, input_shift=0.0, ngspice="ngspice"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    values = simulate(folder, "model_dac", dac_deck(header, netlist), ngspice)
    values.update(simulate(folder, "model_comparator", comparator_deck(header, netlist, input_shift), ngspice))
    return BlockResults(values, reference, reset_level)
