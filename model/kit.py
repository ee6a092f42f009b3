# =============================================================================
# kit.py - the kit's mismatch coefficients and one device's spread
# =============================================================================
"""Local (mismatch) variation of the kit's devices, one draw per instance.

Sources, typed in from the kit (IHP SG13G2, ngspice model library):
  MOS hv     "MOS hv mismatch parameters": delvto ~ A_VT/sqrt(m W L),
             factuo ~ A_beta/sqrt(m W L) (W L in um^2), and W, L each with
             an absolute sigma of 3 nm per instance (not scaled by area).
  rppd/rhigh the R3-CMC resistor model, "local variation" parameters:
             rsh with smm_rsh/sqrt(m L W) [%, L W in um], W with
             smm_w/sqrt(m L) and L with smm_l/sqrt(m W) [um, absolute].
  npn13G2    "HBT mismatch": the emitter area of each instance drawn as
             agauss(1, 0.1, 1), a 10 % sigma whatever its Nx.
An instance with ng fingers or m copies draws once for its whole area.
"""

import math

# ---- MOS hv: Pelgrom coefficients (per instance) -------------------------------
#            A_VT [V m]    A_beta [1 m]   sigma W [m]  sigma L [m]
MOS_MM = {
    "n": (7.0e-3 * 1e-6, 0.005 * 1e-6, 3e-9, 3e-9),    # sg13_hv_nmos
    "p": (4.5e-3 * 1e-6, 0.004 * 1e-6, 3e-9, 3e-9),    # sg13_hv_pmos
}

# ---- resistors: R3-CMC local variation ------------------------------------------
#            smm_rsh [% um]  smm_w [um^1.5]  smm_l [um^1.5]  dW [um]
RES_MM = {
    "rppd":  (1.5, 0.01, 0.01, +0.006),
    "rhigh": (5.0, 0.01, 0.01, -0.04),
}

# ---- HBT: emitter area, per instance --------------------------------------------
HBT_AREA_SIGMA = 0.10

# ---- physics ------------------------------------------------------------------
K_B, Q_E = 1.380649e-23, 1.602176634e-19


def thermal_voltage(temp_c):
    """kT/q at temp_c [V]."""
    return K_B * (temp_c + 273.15) / Q_E


def sigma_vt(kind, w, l, m=1.0):
    """sigma(VT) of one instance [V]: A_VT / sqrt(m W L)."""
    return MOS_MM[kind][0] / math.sqrt(m * w * l)


def sigma_beta(kind, w, l, m=1.0):
    """sigma(beta)/beta of one instance: the mobility factor, W and L.
    Id ~ beta ~ u W / L, so the three add as relative errors."""
    a_beta, s_w, s_l = MOS_MM[kind][1:]
    return math.sqrt((a_beta / math.sqrt(m * w * l)) ** 2 + (s_w / w) ** 2 + (s_l / l) ** 2)


def sigma_res(model, w, l, m=1.0):
    """sigma(R)/R of one resistor instance (b=0)."""
    s_rsh, s_w, s_l, dw = RES_MM[model]
    weff, leff = w * 1e6 + dw, l * 1e6
    return math.sqrt((s_rsh / 100 / math.sqrt(m * leff * weff)) ** 2
                     + (s_w / math.sqrt(m * leff) / weff) ** 2
                     + (s_l / math.sqrt(m * weff) / leff) ** 2)
