"""Behavioural model of one column write: delay and energy per write against supply.

Built on the paper's equation (1-1):

    I_DDA(w) = [ (m-p) i_DC(r) dt + p i_DC(w) dt + p C_D dV_w ] f

For one written column (p=1) of a column pair (m=2) the charge per write is the
bracket; energy per write is Vcc times it.  In our CMOS write path (docs/ha_writepath.md):
  * p C_D dV_w   -- the written data line + bitline swung rail to rail (dV_w = Vcc) and
                    restored by precharge, plus the enable nets of each enabled driver
                    half (predriver outputs and the output-stage enable gates they drive),
                    which swing rail to rail once per write;
  * p i_DC(w) dt -- charge that flows through the written column as current, not swing:
                    the cell's read current sinking the partner bitline (held through the
                    nfet mux, which cannot hold it at Vcc) until the cell flips; the
                    predriver inverters' short-circuit charge (Veendrick); the precharge
                    gate-overlap kick on every line that is discharged;
  * (m-p) i_DC(r) dt -- the half-selected column's cell discharging its bitline while the
                    wordline is open: fully (C_bl Vcc) when its read current empties the
                    line within the pulse, else I_read dt.
Delay (we 50 % -> q = qb): the enable predriver (two inverters, we -> enab -> ena), each an
RC stage with R_eq = 0.75 Vcc / I_dsat (Rabaey) and input-slope correction
t = sqrt(t_step^2 + (t_in/2)^2); then the enabled driver halves and the column mux
discharge data line + bitline while the access device pulls the storage node q down
against the cell's pull-up, integrated in time with the characterised device laws until
q reaches the switching threshold of the cell's other inverter (which moves with the
n/p strength ratio of the corner).  Drive currents: alpha-power law in saturation fitted
to device characterisation, k' in the linear region (nudrel.model.params).
"""
import math

from .params import PHI2  # 2 phi_F (V), the same value gamma was derived with

LN2 = math.log(2.0)


def write_current(m, p, i_dc_r, i_dc_w, c_d, dt, f, dv_w):
    """Equation (1-1): average supply current of writing, in amperes.

    m: cells per word line, p: cells written at once, i_dc_r / i_dc_w: data-line
    DC current in read / write (A), c_d: data-line capacitance (F), dt: access time (s),
    f: cycle frequency (Hz), dv_w: data-line swing in write (V).
    """
    for name, v in (("m", m), ("p", p), ("dt", dt), ("f", f), ("c_d", c_d)):
        if v < 0:
            raise ValueError(f"write_current: {name} must be >= 0 (got {v})")
    if p > m:
        raise ValueError(f"write_current: p ({p}) cannot exceed m ({m})")
    return ((m - p) * i_dc_r * dt + p * i_dc_w * dt + p * c_d * dv_w) * f


HALVES = {"full": 2, "half": 1}
L_CELL = 0.5  # all devices are L = 0.5 (docs/ha_writepath.md); k' is per square


class Model:
    """Delay and energy per write of the slice, from a parameter set (nudrel.model.params)."""

    def __init__(self, params: dict):
        self.p = params
        self.dev = params["devices"]
        self.d = params["design"]

    # -- device currents -------------------------------------------------------
    def _fit(self, corner, temp, kind):
        key = f"{corner}/{temp:g}"
        if key not in self.dev:
            raise KeyError(f"model: no device data for {key} (have {sorted(self.dev)})")
        return self.dev[key][kind]

    def idsat(self, kind, vcc, corner="tt", temp=27.0):
        """Saturation current per um of width at |Vgs|=|Vds|=vcc (alpha-power law)."""
        f = self._fit(corner, temp, kind)
        return f["k"] * max(vcc - f["vt"], 1e-3) ** f["alpha"]

    def vt(self, kind, corner, temp, vsb=0.0):
        """|Vt| with the body effect: Vt0 + gamma (sqrt(2phi + Vsb) - sqrt(2phi)), gamma from
        the device bench's body-biased threshold (vt*_b1 at Vsb = 1 V), 2phi = PHI2."""
        f = self._fit(corner, temp, kind)
        if vsb <= 0 or "gamma" not in f:
            return f["vt"]
        return f["vt"] + f["gamma"] * (math.sqrt(PHI2 + vsb) - math.sqrt(PHI2))

    def current(self, kind, w_um, vgs, vds, corner, temp, vsb=0.0):
        """|Id| of a device: alpha-power saturation current, capped by the linear-region
        law k' W/L ((Vgs-Vt) Vds - Vds^2/2) below Vdsat; Vt moved by the body effect."""
        f = self._fit(corner, temp, kind)
        vov = vgs - self.vt(kind, corner, temp, vsb)
        if vov <= 0 or vds <= 0:
            return 0.0
        sat = f["k"] * w_um * vov ** f["alpha"]
        if vds >= vov:
            return sat
        return min(sat, f["kp"] * w_um / L_CELL * (vov * vds - 0.5 * vds * vds))

    def chain_current(self, widths, v_top, vg, corner, temp, n_iter=30):
        """Current of nfets in series (listed from the grounded one up), every gate at vg,
        the top drain at v_top: the intermediate nodes are solved so that one current
        flows (bisection), each device with its own Vgs and Vds.  A velocity-saturated
        stack carries more than one device of the series-equivalent width (W1 W2/(W1+W2)),
        which is what the earlier one-device approximation assumed."""
        if v_top <= 0:
            return 0.0

        def drop(i, w, vs):
            """Vds that device w (source at vs) needs to carry i; None if it cannot."""
            if self.current("n", w, vg - vs, v_top, corner, temp, vs) < i:
                return None
            lo, hi = 0.0, v_top
            for _ in range(n_iter):
                mid = 0.5 * (lo + hi)
                if self.current("n", w, vg - vs, mid, corner, temp, vs) < i:
                    lo = mid
                else:
                    hi = mid
            return hi

        def fits(i):
            v = 0.0
            for w in widths:
                d = drop(i, w, v)
                if d is None:
                    return False
                v += d
                if v > v_top:
                    return False
            return True

        lo, hi = 0.0, min(self.current("n", w, vg, v_top, corner, temp) for w in widths)
        for _ in range(n_iter):
            mid = 0.5 * (lo + hi)
            lo, hi = (mid, hi) if fits(mid) else (lo, mid)
        return lo

    def drive_table(self, vcc, drive, corner, temp, n=32):
        """Data-line pull-down current against the data-line voltage: the enabled halves'
        data and enable nfets in series (halves in parallel), gates at vcc (table, cached)."""
        key = (vcc, drive, corner, temp)
        cache = self.__dict__.setdefault("_drive", {})
        if key not in cache:
            d, h = self.d, HALVES[drive]
            widths = [h * d["w_drv_nd_half"], h * d["w_drv_ne_half"]]
            widths = [w for w in widths if math.isfinite(w)]
            vs = [vcc * k / (n - 1) for k in range(n)]
            cache[key] = (vs, [self.chain_current(widths, v, vcc, corner, temp) for v in vs])
        return cache[key]

    def drive_current(self, v_dl, vcc, drive, corner, temp):
        vs, cur = self.drive_table(vcc, drive, corner, temp)
        if v_dl <= 0:
            return 0.0
        k = min(int(v_dl / vs[1]), len(vs) - 2)
        f = (v_dl - vs[k]) / (vs[k + 1] - vs[k])
        return cur[k] + f * (cur[k + 1] - cur[k])

    def r_eq(self, kind, w_um, vcc, corner, temp):
        return 0.75 * vcc / (self.idsat(kind, vcc, corner, temp) * w_um)

    # -- capacitances ----------------------------------------------------------------
    def cap(self, name, corner="tt", temp=27.0):
        """Net capacitance from the netlist with this corner's characterised Cg and Cj."""
        caps = self.d.get("caps", {}).get(f"{corner}/{temp:g}", {})
        return caps.get(name, self.d[name])

    def c_bl(self, corner="tt", temp=27.0):
        """Bitline C: tb_cbl's characterised value (tt) when derived, moved to the corner by
        the netlist sum's corner ratio (junction C follows the FET corner); else the sum."""
        if "c_bl_char" not in self.d:
            return self.cap("c_bl", corner, temp)
        return self.d["c_bl_char"] * self.cap("c_bl", corner, temp) / self.cap("c_bl")

    def c_d(self, corner="tt", temp=27.0):
        """Capacitance the driver output swings: data line (all driver drains on it) + bitline."""
        return self.cap("c_dl", corner, temp) + self.c_bl(corner, temp)

    def c_enable(self, drive="full", corner="tt", temp=27.0):
        """Enable nets swung rail to rail per write: half A's chain, plus half B's in full."""
        return self.cap("c_en_a", corner, temp) + (
            self.cap("c_en_b", corner, temp) if drive == "full" else 0.0)

    def c_switched(self, drive="full", corner="tt", temp=27.0):
        """All capacitance swung rail to rail per write: C_D plus the enabled halves' enable nets."""
        return self.c_d(corner, temp) + self.c_enable(drive, corner, temp)

    # -- cell ---------------------------------------------------------------------------
    @staticmethod
    def _solve(fn, lo, hi, n=50):
        """Root of a monotonic fn on [lo, hi] by bisection."""
        flo = fn(lo)
        for _ in range(n):
            mid = 0.5 * (lo + hi)
            fm = fn(mid)
            if (fm > 0) == (flo > 0):
                lo, flo = mid, fm
            else:
                hi = mid
        return 0.5 * (lo + hi)

    def switching_threshold(self, vcc, corner="tt", temp=27.0):
        """V_M of the cell inverter (PU/PD both saturated): where q must fall for qb to rise."""
        d = self.d
        return self._solve(lambda x: self.current("n", d["w_cell_pd"], x, x, corner, temp)
                           - self.current("p", d["w_cell_pu"], vcc - x, vcc - x, corner, temp),
                           1e-3, vcc - 1e-3)

    def read_level(self, vcc, corner="tt", temp=27.0):
        """The low storage node while the wordline is open and its bitline high: access
        device (saturated) against pull-down (linear) -- the read-disturb level."""
        d = self.d
        return self._solve(lambda x: self.current("n", d["w_cell_pg"], vcc - x, vcc - x, corner, temp)
                           - self.current("n", d["w_cell_pd"], vcc, x, corner, temp),
                           1e-4, 0.5 * vcc)

    def read_current(self, vcc, corner="tt", temp=27.0):
        """Cell read current sinking a high bitline (access device at the read-disturb level)."""
        v0 = self.read_level(vcc, corner, temp)
        return self.current("n", self.d["w_cell_pg"], vcc - v0, vcc - v0, corner, temp)

    # -- figures -----------------------------------------------------------------
    def predriver_delay(self, vcc, corner="tt", temp=27.0):
        """Enable predriver of half A, we -> enab (nfet falls) -> ena (pfet rises).
        Returns (delay, 10-90 % transition time of ena)."""
        d = self.d
        t_in = 0.8 * d["t_edge"]                       # bench edge, 10-90 %
        t = 0.0
        for kind, w, c in (("n", d["w_pre1_n"], self.cap("c_pre1", corner, temp)),
                           ("p", d["w_pre2_p"], self.cap("c_pre2", corner, temp))):
            r = self.r_eq(kind, w, vcc, corner, temp)
            t += math.hypot(LN2 * r * c, 0.5 * t_in)   # step response + input slope
            t_in = 2.2 * r * c
        return t, t_in

    def write_delay(self, vcc, drive="full", corner="tt", temp=27.0, dt=0.5e-12):
        """we 50 % -> q = qb: predriver, then the data line discharges through the enabled
        driver stacks and the bitline through the mux into it, while the access device pulls q down against the
        pull-up (time-stepped with the characterised I-V laws) until q reaches the other
        inverter's switching threshold, where the cell regenerates.  Raises if the access
        device cannot beat the pull-up (cell not writable)."""
        d = self.d
        t_pre, t_en = self.predriver_delay(vcc, corner, temp)
        # two nodes: the data line (driver drains, c_dl) pulled down by the enabled halves'
        # stacks, and the bitline (c_bl) pulled down through the column-mux nfet into it
        c_dl, c_bl = self.cap("c_dl", corner, temp), self.c_bl(corner, temp)
        i0 = self.drive_current(vcc, vcc, drive, corner, temp)
        tau = LN2 * 0.75 * vcc / i0 * c_dl
        # the discharge starts once the enable gates are up: the 50 % point of its step
        # response moved by the enable's slope
        t_start = math.hypot(tau, 0.5 * t_en) - tau
        v_m = self.switching_threshold(vcc, corner, temp)
        v_qb = self.read_level(vcc, corner, temp)       # qb before the flip (read disturb)
        c_q = self.cap("c_node", corner, temp)
        v_dl, v_bl, q, t = vcc, vcc, vcc, 0.0
        while q > v_m:
            if t > t_start:
                # mux: gate at vcc, source on the data line (body effect), drain on the bitline
                i_mux = self.current("n", d["w_mux_n"], vcc - v_dl, v_bl - v_dl, corner, temp, v_dl)
                v_dl -= (self.drive_current(v_dl, vcc, drive, corner, temp) - i_mux) * dt / c_dl
                v_bl -= i_mux * dt / c_bl
            # access device pulls q toward the bitline, the pull-up (gate at qb) holds it up
            i = (self.current("n", d["w_cell_pg"], vcc - v_bl, q - v_bl, corner, temp)
                 - self.current("p", d["w_cell_pu"], vcc - v_qb, vcc - q, corner, temp))
            q -= max(i, 0.0) * dt / c_q
            t += dt
            # bitline down and the access device still cannot beat the pull-up: not writable
            if (v_bl < 1e-3 and i <= 0) or t > 50e-9:
                raise ValueError(f"model: write does not complete at {corner}/{temp:g} {vcc} V {drive}")
        return t_pre + t

    def short_circuit_charge(self, vcc, drive, corner, temp):
        """Veendrick, per predriver inverter: E_sc = beta/12 (Vcc - 2Vt)^3 tau_in; charge = E/Vcc.
        beta of the first stage's nfet (the narrower device, limiting the through current),
        used for both inverters of the chain (we -> enab -> ena; equal nfets in this netlist);
        the first is driven by the bench edge, the second by the first stage's RC edge."""
        d, n = self.d, HALVES[drive]
        fn, fp = self._fit(corner, temp, "n"), self._fit(corner, temp, "p")
        vt = 0.5 * (fn["vt"] + fp["vt"])
        r1 = self.r_eq("n", d["w_pre1_n"], vcc, corner, temp)
        stages = ((d["w_pre1_n"], 0.8 * d["t_edge"]),
                  (d["w_pre1_n"], 2.2 * r1 * self.cap("c_pre1", corner, temp)))
        e = sum(fn["kp"] * w / L_CELL / 12.0 * max(vcc - 2 * vt, 0.0) ** 3 * tau for w, tau in stages)
        return n * e / vcc

    def energy(self, vcc, drive="full", corner="tt", temp=27.0):
        """Energy drawn from vcc per write (J), equation (1-1) per cycle."""
        d = self.d
        dt = d["t_wordline"]
        c_bl = self.c_bl(corner, temp)
        i_read = self.read_current(vcc, corner, temp)
        # half-selected column: its cell empties the bitline if it can within the pulse
        i_r = min(i_read, c_bl * vcc / dt)
        # written column, charge as current: partner bitline sunk by the cell until it flips
        q_partner = i_read * self.write_delay(vcc, drive, corner, temp)
        # precharge gate (pcb) overlap: each discharged line was kicked above Vcc when pcb
        # rose and is kicked below its level when pcb falls; lines discharged: written bl,
        # partner bl, half-selected bl, written data line
        c_ov = self._fit(corner, temp, "p").get("cj0", 0.0)
        q_kick = c_ov * (3 * d["w_pcb_bl"] + d["w_pcb_dl"]) * vcc
        q_sc = self.short_circuit_charge(vcc, drive, corner, temp)
        i_dc_w = (q_partner + q_kick + q_sc) / dt
        return vcc * write_current(m=2, p=1, i_dc_r=i_r, i_dc_w=i_dc_w, c_d=self.c_switched(drive, corner, temp),
                                   dt=dt, f=1.0, dv_w=vcc)

    def saving(self, vcc, corner="tt", temp=27.0):
        ef, eh = self.energy(vcc, "full", corner, temp), self.energy(vcc, "half", corner, temp)
        return (ef - eh) / ef
