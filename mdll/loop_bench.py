"""Closed loop on transistors at one corner.

Short ring runs find the band and fine codes for 3.2 GHz. The whole transistor deck then runs with the
logic in d_cosim from a fine code a little off lock, settles, and holds a locked window in which the
spur and the power are measured. Run it through signoff, which sets the corner:
    signoff sim signoff/mdll.toml loop --corner tt
"""

import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

from mdll import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
REF_HZ = 400e6
RATIO = 8
TARGET_HZ = REF_HZ * RATIO
BAND_BITS, FINE_BITS = 5, 7
START_OFFSET = -2           # fine codes from the found code (fast side)
CYCLES = 52                 # REF cycles after FORCE is released
WINDOW = 16                 # locked window at the end
LOCK_BAND_PS = 5.0          # reload error spread allowed about its median in the locked window
SETTLE_BAND_PS = 5.0        # settled once the error stays this close to its locked median
STEP_PS = 2.0
RING_NS = 2.2
RING_SETTLE_NS = 0.8
RUN_NS = 8               # bias settled, run raised
LAUNCH_NS = 10.5         # first REF edge after FORCE is released


class BenchError(Exception):
    pass


class Corner:
    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None
        self.standin = ""


def bits(code, width, high="vdd", low="0"):
    """Nets for a code, MSB first."""
    if not 0 <= code < 2 ** width:
        raise BenchError(f"code {code} does not fit {width} bits")
    return " ".join(high if code >> bit & 1 else low for bit in reversed(range(width)))


def ngspice(corner, name, deck):
    """Run a deck in the corner's folder; any error, abort or missing end mark raises."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    trouble = [line for line in text.splitlines()
               if line.lstrip().lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
    if done.returncode or trouble or "run_complete" not in text:
        raise BenchError(f"ngspice failed in {name} (exit {done.returncode}): {trouble[:2] or 'no end mark'}; see {log}")
    return text


# Ring frequency at one code

RING_DECK = """* ring frequency at band {band} fine {fine}
{standin}.include "{header}"
.include "{netlist}"
.include "{root}/benches/ring.inc"
.include "{root}/benches/mdll_core.inc"

Vdd vdd 0 {{vdd}}
Xbias vdd vdd 0 0 0 tail vdd 0 bias_dac
Xrefbuf 0 refip refin vdd 0 ref_buffer
Xring refip refin 0 vdd {band_bits} {fine_bits} tail vdd 0 0 0 0 ck d ckdiv ckt dcp dcn vdd 0 mdll_ring
Xout dcp dcn ckoutp ckoutn vdd 0 out_buffer
Cloadp ckoutp 0 30f
Cloadn ckoutn 0 30f
.ic v(xring.o1p)={{vdd}} v(xring.o1n)={{vdd-0.25}}

* the loop deck's integration, whose damping moves the frequency by some codes against trap
.option method=gear maxord=1
.tran {step}p {stop}n
.control
run
let fb = v(xring.o4n)-v(xring.o4p)
set wr_singlescale
set wr_vecnames
wrdata ring.dat fb
echo run_complete
.endc
.end
"""


def ring_hz(corner, band, fine, stop_ns=RING_NS):
    deck = RING_DECK.format(band=band, fine=fine, header=corner.header, netlist=corner.netlist, root=ROOT, standin=corner.standin,
                            band_bits=bits(band, BAND_BITS), fine_bits=bits(fine, FINE_BITS, high="0", low="vdd"), stop=stop_ns, step=STEP_PS)
    ngspice(corner, "ring", deck)
    wave = measure.read_wrdata(corner.folder / "ring.dat")
    time, value = wave["time"], wave["fb"]
    edges = measure.crossings(time, value, 0.0, "rise")
    edges = edges[edges > RING_SETTLE_NS * 1e-9]
    if edges.size < 3:
        return 0.0  # slower than the run can show, or still
    return (edges.size - 1) / (edges[-1] - edges[0])


def slowest_reaching(frequency, width):
    """Highest code of the given width whose frequency still reaches the target, by bisection."""
    low, high = 0, 2 ** width - 1
    while low < high:
        code = (low + high + 1) // 2
        if frequency(code) >= TARGET_HZ:
            low = code
        else:
            high = code - 1
    return low


def find_codes(corner):
    """The slowest band whose mid fine code still reaches the target, then the slowest fine code
    that does. Frequency falls as either code rises."""
    middle = 2 ** (FINE_BITS - 1)
    band = slowest_reaching(lambda code: ring_hz(corner, code, middle), BAND_BITS)
    fine = slowest_reaching(lambda code: ring_hz(corner, band, code), FINE_BITS)
    found = ring_hz(corner, band, fine)
    if found == 0:
        raise BenchError(f"the ring does not oscillate at band {band} fine {fine}")
    return band, fine, found


# Whole loop

LOOP_DECK = """* MDLL closed loop, band {band} fine {fine}
{standin}.include "{header}"
.include "{netlist}"
.include "{root}/benches/ring.inc"
.include "{root}/benches/mdll_core.inc"

* supplies: the IP's blocks on vdd, kit cells and the REF driver on vdig
Vdd vdd 0 PWL(0 0 0.2n {{vdd}})
Vdig vdig 0 PWL(0 0 0.2n {{vdd}})

* REF with real edges from kit inverters
Vrefsrc refsrc 0 PULSE(0 {{vdd}} 0.5n 20p 20p 1.23n 2.5n)
Xrefa 0 vdig refsrc refb INVx2_ASAP7_75t_L
Xrefb 0 vdig refb ref INVx4_ASAP7_75t_L

* logic in d_cosim, MSB first on both vectors
Vrst rst 0 PWL(0 0 1n 0 1.02n {{vdd}})
Vrun run 0 PWL(0 0 {run_ns}n 0 {run_ns}.02n {{vdd}})
Xhi 0 vdig hi TIEHIx1_ASAP7_75t_L
Xlo 0 vdig lo TIELOx1_ASAP7_75t_L
Atologic [{fine_preset} {band_preset} miss early run rst ref]
+ [dfp6 dfp5 dfp4 dfp3 dfp2 dfp1 dfp0 dbp4 dbp3 dbp2 dbp1 dbp0 dmiss dearly drun drst dref] to_logic
Alogic [dfp6 dfp5 dfp4 dfp3 dfp2 dfp1 dfp0 dbp4 dbp3 dbp2 dbp1 dbp0 dmiss dearly drun drst dref]
+ [drail dlol dlock dforce db4 db3 db2 db1 db0 df6 df5 df4 df3 df2 df1 df0] logic
Afromlogic [dlock dforce db4 db3 db2 db1 db0 df6 df5 df4 df3 df2 df1 df0]
+ [lock lforce lb4 lb3 lb2 lb1 lb0 lf6 lf5 lf4 lf3 lf2 lf1 lf0] from_logic
* one threshold: a band between two would pass X, which Icarus takes as a second clock edge
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12
.model from_logic dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd}} t_rise=10e-12 t_fall=10e-12
.model logic d_cosim simulation="ivlng" delay=1e-12 sim_args=["mdll_cosim.vvp"]
Clock lock 0 1f

* code lines through kit cells; the fine lines are active low
Xbforce 0 vdig lforce force BUFx2_ASAP7_75t_L
{code_buffers}
* core: duty code 16, bias code 8 and enabled, chop low
Xcore ref force b4 b3 b2 b1 b0 f6 f5 f4 f3 f2 f1 f0 hi lo lo lo lo hi hi lo lo lo lo
+ early miss high ckoutp ckoutn vdd 0 mdll_core
Cloadp ckoutp 0 30f
Cloadn ckoutn 0 30f

* a supply ramp stands in for the operating point, which the dynamic latches leave undefined;
* backward Euler, because trap and second-order gear stall on the detector's decision
.option method=gear maxord=1
.tran {step}p {stop}n uic
.control
save v(xcore.xring.refp) v(xcore.xring.refn) v(xcore.xring.o4p) v(xcore.xring.o4n) v(xcore.xring.o1p) v(xcore.xring.o1n)
+ v(ckoutp) v(lock) v(force) v(early) v(miss) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) i(vdd)
run
let refd = v(xcore.xring.refp)-v(xcore.xring.refn)
let fbd = v(xcore.xring.o4n)-v(xcore.xring.o4p)
let first = v(xcore.xring.o1p)-v(xcore.xring.o1n)
let supply = i(vdd)
set wr_singlescale
set wr_vecnames
wrdata loop.dat refd fbd first v(ckoutp) v(lock) v(force) v(early) v(miss) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) supply
echo run_complete
.endc
.end
"""

STANDIN = ROOT / "benches" / "standin" / "standin.inc"


def standin_text(names):
    """The stand-in file cut down to the named blocks, with its models."""
    text = STANDIN.read_text()
    keep = [line for line in text.split("\n") if line.startswith(".model")]
    for part in text.split(".subckt ")[1:]:
        name = part.split()[0]
        if name in names:
            keep.append(".subckt " + part.split(".ends")[0] + ".ends")
    unknown = set(names) - {part.split()[0] for part in text.split(".subckt ")[1:]}
    if unknown:
        raise BenchError(f"no stand-in for {sorted(unknown)}")
    return "\n".join(keep) + "\n"


def compile_logic(corner):
    sources = [ROOT / "rtl" / name for name in ("fine_filter.sv", "lock_detect.sv", "mdll_ctrl.sv", "mdll_cosim.sv")]
    done = subprocess.run(["iverilog", "-g2012", "-o", "mdll_cosim.vvp", "-s", "mdll_cosim", *map(str, sources)],
                          cwd=corner.folder, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:300]}")


def run_loop(corner, band, fine):
    compile_logic(corner)
    code_buffers = "\n".join([f"Xbb{bit} 0 vdig lb{bit} b{bit} BUFx2_ASAP7_75t_L" for bit in range(BAND_BITS)]
                             + [f"Xbf{bit} 0 vdig lf{bit} f{bit} INVx2_ASAP7_75t_L" for bit in range(FINE_BITS)])
    deck = LOOP_DECK.format(
        band=band, fine=fine, header=corner.header, netlist=corner.netlist, root=ROOT,
        standin=corner.standin,
        fine_preset=bits(fine, FINE_BITS, "hi", "lo"), band_preset=bits(band, BAND_BITS, "hi", "lo"),
        code_buffers=code_buffers, step=STEP_PS, run_ns=RUN_NS, stop=f"{LAUNCH_NS + CYCLES / REF_HZ * 1e9 + 0.3:.2f}")
    ngspice(corner, "loop", deck)
    return measure.read_wrdata(corner.folder / "loop.dat")


def figures(wave, vdd):
    """Figures of one loop run, from its waveforms."""
    time = wave["time"]
    reference, feedback, first_stage, output = wave["refd"], wave["fbd"], wave["first"], wave["v(ckoutp)"]
    half = vdd / 2
    lock, force = wave["v(lock)"], wave["v(force)"]

    released = measure.crossings(time, force, half, "fall")
    if released.size == 0:
        raise BenchError("FORCE was never released")
    ref_edges = measure.crossings(time, reference, 0.0, "rise")
    ref_edges = ref_edges[ref_edges > released[0]]
    if ref_edges.size < WINDOW + 4:
        raise BenchError(f"only {ref_edges.size} REF edges after FORCE was released")
    launch = measure.crossings(time, first_stage, 0.0, "rise")
    launch = launch[launch > released[0]]
    period = 1 / TARGET_HZ
    errors = measure.reload_errors(ref_edges, measure.crossings(time, feedback, 0.0, "rise"), period)
    levels = np.interp(ref_edges, time, lock)
    locked = measure.held_lock(levels, errors * 1e12, WINDOW, LOCK_BAND_PS)

    window_start = ref_edges[-WINDOW - 1]
    window_stop = ref_edges[-1]
    edges = measure.crossings(time, output, half, "rise")
    edges = edges[(edges >= window_start) & (edges < window_stop)]
    code = sum((1 - np.interp(ref_edges, time, wave[f"v(f{bit})"]) / vdd) * 2 ** bit for bit in range(FINE_BITS))

    found = {
        "locked": int(locked),
        "lock_cycle": int(np.argmax(levels > 0.5)) if np.any(levels > 0.5) else -1,
        "launch_ps": (launch[0] - ref_edges[0]) * 1e12 if launch.size else float("nan"),
        "reload_error_ps": float(np.nanmean(errors[-WINDOW:])) * 1e12,
        "reload_error_pp_ps": float(np.nanmax(errors[-WINDOW:]) - np.nanmin(errors[-WINDOW:])) * 1e12,
        "spur_dbc": measure.spur_dbc(edges, RATIO),
        "power_mw": measure.power_mw(time, wave["supply"], vdd, window_start, window_stop),
        "fine_final": float(np.round(code[-1], 2)),
    }
    settled = measure.settle_cycle(errors * 1e12, SETTLE_BAND_PS, np.nanmedian(errors[-WINDOW:]) * 1e12)
    if settled is not None:
        found["settle_cycles"] = settled
    return found, {"ref_edges": ref_edges, "errors": errors, "lock": levels, "code": code}


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    standins = arguments[arguments.index("--standin") + 1].split(",") if "--standin" in arguments else []
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    status = 0
    try:
        corner = Corner()
        if standins:
            (corner.folder / "standin.inc").write_text(standin_text(standins))
            corner.standin = '.include "standin.inc"\n'
        band, fine, found = find_codes(corner)
        print(f"ring_ghz = {found / 1e9:.5g}")
        print(f"band = {band}")
        print(f"fine_found = {fine}")
        print(f"fine_start = {min(max(fine + START_OFFSET, 0), 2 ** FINE_BITS - 1)}")
        wave = run_loop(corner, band, min(max(fine + START_OFFSET, 0), 2 ** FINE_BITS - 1))
        found, cycles = figures(wave, corner.vdd)
        np.savetxt(corner.folder / "cycles.csv", np.column_stack([cycles[key] for key in ("ref_edges", "errors", "lock", "code")]),
                   delimiter=",", header="ref_edge_s,reload_error_s,lock_v,fine_code", comments="")
        for name, value in found.items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        status = 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
