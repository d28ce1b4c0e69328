"""Behavioural model of one column write: delay and energy per write against supply.

Built on the paper's equation (1-1):

    I_DDA(w) = [ (m-p) i_DC(r) dt + p i_DC(w) dt + p C_D dV_w ] f

For one written column (p=1) of a column pair (m=2) the charge per write is the
bracket; energy per write is Vcc times it.  In our CMOS write path:
  * p C_D dV_w   -- the data line + bitline swung rail to rail (dV_w = Vcc) and restored
                    by precharge, plus the driver's own gate/drain load ("self-load"),
                    which scales with the number of driver halves enabled;
  * p i_DC(w) dt -- short-circuit charge of the driver halves (Veendrick), per half;
  * (m-p) i_DC(r) dt -- the half-selected column's cell discharging its bitline
                    while the wordline is open (restored by precharge).
Delay is a chain of RC stages with R_eq = 0.75 Vcc / I_dsat (Rabaey): predriver
into the driver gates, driver (+ column mux) into C_D, and the cell's pull-down
flipping its storage node.  Drive currents follow the alpha-power law fitted to
device characterisation at each corner and temperature (nudrel.params).
"""
import math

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


class Model:
    """Delay and energy per write of the slice, from a parameter set (nudrel.params)."""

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

    def r_eq(self, kind, w_um, vcc, corner, temp):
        return 0.75 * vcc / (self.idsat(kind, vcc, corner, temp) * w_um)

    # -- figures -----------------------------------------------------------------
    def c_d(self):
        """Capacitance the driver output swings: data line (all driver drains on it) + bitline."""
        return self.d["c_dl"] + self.d["c_bl"]

    def c_switched(self, drive="full"):
        """All capacitance charged per write: C_D plus the self-load of each enabled half."""
        return self.c_d() + HALVES[drive] * self.d["c_self_half"]

    def write_delay(self, vcc, drive="full", corner="tt", temp=27.0):
        d, n = self.d, HALVES[drive]
        # each half's predriver chain moves its own output-stage gates
        t_pre = LN2 * self.r_eq("p", d["w_pre_p"], vcc, corner, temp) * d["c_pre_load"]
        # enabled driver halves (parallel) in series with the column-mux pass device
        r_drv = self.r_eq("n", n * d["w_drv_n_half"], vcc, corner, temp) \
            + self.r_eq("n", d["w_mux_n"], vcc, corner, temp)
        t_bl = LN2 * r_drv * self.c_d()
        # the cell's pull-down then flips its storage node
        t_cell = LN2 * self.r_eq("n", d["w_cell_pd"], vcc, corner, temp) * d["c_node"]
        return t_pre + t_bl + t_cell

    def short_circuit_charge(self, vcc, drive, corner, temp):
        """Veendrick: E_sc = beta/12 (Vcc - 2Vt)^3 tau per transition; charge = E/Vcc."""
        d, n = self.d, HALVES[drive]
        fn, fp = self._fit(corner, temp, "n"), self._fit(corner, temp, "p")
        vt = 0.5 * (fn["vt"] + fp["vt"])
        beta = fn["kp"] * d["w_drv_n_half"] / d["l_drv"]
        # input transition of the output stage: 10-90 % of the predriver's RC
        tau = 2.2 * self.r_eq("p", d["w_pre_p"], vcc, corner, temp) * d["c_gate_half"]
        e = beta / 12.0 * max(vcc - 2 * vt, 0.0) ** 3 * tau
        return n * e / vcc

    def energy(self, vcc, drive="full", corner="tt", temp=27.0):
        """Energy drawn from vcc per write (J), equation (1-1) per cycle."""
        d = self.d
        dt = d["t_wordline"]
        q_sc = self.short_circuit_charge(vcc, drive, corner, temp)
        # half-selected column: cell read current for dt, bounded by a full bitline swing
        i_r = min(self.idsat("n", vcc, corner, temp) * d["w_cell_ax"] * 0.5,
                  d["c_bl"] * vcc / dt)
        i_dc_w = q_sc / dt
        return vcc * write_current(m=2, p=1, i_dc_r=i_r, i_dc_w=i_dc_w, c_d=self.c_switched(drive),
                                   dt=dt, f=1.0, dv_w=vcc)

    def saving(self, vcc, corner="tt", temp=27.0):
        ef, eh = self.energy(vcc, "full", corner, temp), self.energy(vcc, "half", corner, temp)
        return (ef - eh) / ef
