"""Coil model: the pi model of a spiral inductor as an equivalent transmission
line, and the lumped ladder that stands in for the coil in every bench.

Sources (cited, not copied):
  [Ko]    K. O, "Estimation Methods for Quality Factors of Inductors Fabricated
          in Silicon Integrated Circuit Process Technologies", Table I,
          inductor 1 (the pi model) and section III (bandwidth Q).
  [Horng] T. S. Horng et al., "A Novel Closed-Form Approach for Comparing the
          Q-Factor Responses between the Asymmetric and Symmetric On-Chip
          Inductors", section II eqs. (1)-(3), (5), (6) and section III eq. (12).

Chain, as in [Horng]:
  pi model -> Z parameters (port 1 = P1, port 2 = P2, reference SUB)
  Z0   = sqrt(Z11^2 - Z12^2)                         (1)
  g0l  = acosh(Z11 / Z12)                            (2)
  ZL   = Z22 - Z11                                   (3)
  a    = Re(g0l) + 1/2 Re ln((Z0 - ZL)/(Z0 + ZL))    (5)
  th   = Im(g0l) + 1/2 Im ln((Z0 - ZL)/(Z0 + ZL))    (6)
  Q(th) = [1/(2 Q0c) (2th/sin2th + 1) + 1/(2 Q0d) (2th/sin2th - 1)]^-1   (12)

The ladder: the line of Z0 and g0l is cut into N equal sections, N/2 a half,
each half running from its port to the centre tap CT. A section is a series
R-L and a shunt series R-C to SUB (the substrate path of the pi model). The
asymmetry ZL is a series R-L at P2. Mirrored sections of the two halves are
coupled with k = 0.5 (an assumption: the two halves of a symmetric spiral
share flux; the value is not measured). Coupling multiplies the differential
inductance of a section pair by (1 + k), so each section's L is divided by
(1 + k): the differential fit is kept. The cut into sections and the coupling
move the differential admittance a little off the pi model's, so two complex
scale factors (series and shunt) are solved by Newton's method so that the
ladder's differential admittance, CT and SUB at AC ground as in the
oscillator, equals the pi model's at the fit frequency.

Run `python3 model/coil.py` to print the figures and write coil/coil_ladder.sp.
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

F_FIT = 1.5e9
K_HALVES = 0.5
N_SECTIONS = 8  # 4 a half: keeps each section's electrical length near 0.1 rad


@dataclass(frozen=True)
class PiModel:
    """[Ko] Table I: series L-Rs between the ports, Cp-Rsub from each port to SUB."""

    L: float
    Rs: float
    Cp1: float
    Cp2: float
    Rsub1: float
    Rsub2: float

    def check(self) -> None:
        for name in ("L", "Rs", "Cp1", "Cp2", "Rsub1", "Rsub2"):
            v = getattr(self, name)
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
                raise ValueError(f"pi model: {name} must be a positive finite number, got {v!r}")


# [Ko] Table I, inductor 1 (typed in; see tests/fixtures/ko_table1.toml).
INDUCTOR_1 = PiModel(L=15.2e-9, Rs=28.0, Cp1=0.26e-12, Cp2=0.26e-12, Rsub1=104.0, Rsub2=120.0)


def pi_z(pi: PiModel, f: float) -> np.ndarray:
    """2x2 impedance matrix of the pi model, SUB as reference."""
    pi.check()
    w = 2 * math.pi * f
    y_s = 1 / (pi.Rs + 1j * w * pi.L)
    y_1 = 1 / (pi.Rsub1 + 1 / (1j * w * pi.Cp1))
    y_2 = 1 / (pi.Rsub2 + 1 / (1j * w * pi.Cp2))
    y = np.array([[y_1 + y_s, -y_s], [-y_s, y_2 + y_s]])
    return np.linalg.inv(y)


def pi_diff_admittance(pi: PiModel, f: float) -> complex:
    """Admittance between P1 and P2 with SUB at AC ground (a floating source)."""
    z = pi_z(pi, f)
    return 1 / (z[0, 0] + z[1, 1] - 2 * z[0, 1])


@dataclass
class Line:
    Z0: complex
    g0l: complex
    ZL: complex
    a: float
    theta: float


def line_of(pi: PiModel, f: float) -> Line:
    """[Horng] eqs. (1), (2), (3), (5), (6)."""
    z = pi_z(pi, f)
    z11, z12, z22 = z[0, 0], z[0, 1], z[1, 1]
    Z0 = np.sqrt(z11**2 - z12**2)
    if Z0.real < 0:
        Z0 = -Z0
    g0l = np.arccosh(z11 / z12)
    if g0l.real < 0:
        g0l = -g0l
    ZL = z22 - z11
    r = np.log((Z0 - ZL) / (Z0 + ZL))
    return Line(Z0=complex(Z0), g0l=complex(g0l), ZL=complex(ZL),
                a=float(g0l.real + 0.5 * r.real), theta=float(g0l.imag + 0.5 * r.imag))


def q_theta(theta: float, q0c: float, q0d: float) -> float:
    """[Horng] eq. (12)."""
    s = 2 * theta / math.sin(2 * theta)
    return 1 / ((s + 1) / (2 * q0c) + (s - 1) / (2 * q0d))


def loss_split(line: Line) -> tuple[float, float]:
    """Conductor and dielectric attenuation of the line: a_c = Re(Z')l/(2 R0),
    a_d = Re(Y')l R0/2, with Z'l = Z0 g0l and Y'l = g0l / Z0 (low-loss forms)."""
    zl = line.Z0 * line.g0l
    yl = line.g0l / line.Z0
    r0 = line.Z0.real
    return zl.real / (2 * r0), yl.real * r0 / 2


@dataclass
class Ladder:
    """Element values of the generated ladder (SI units)."""

    n_half: int
    k: float
    Rser: float
    Lser: float     # per section, before coupling (the K element adds k*L)
    Rsh: float
    Csh: float
    Rasym: float
    Lasym: float


def _section_values(zs: complex, yp: complex, f: float, k: float) -> tuple[float, float, float, float]:
    w = 2 * math.pi * f
    zsh = 1 / yp
    if zs.real <= 0 or zs.imag <= 0 or zsh.real <= 0 or zsh.imag >= 0:
        raise ValueError("ladder fit: a section came out non-physical "
                         f"(series {zs:.4g} ohm, shunt {zsh:.4g} ohm)")
    return zs.real, zs.imag / (w * (1 + k)), zsh.real, -1 / (w * zsh.imag)


def ladder_elements(line: Line, f: float, s_ser: complex, s_sh: complex,
                    n: int = N_SECTIONS, k: float = K_HALVES) -> Ladder:
    zs = s_ser * line.Z0 * line.g0l / n
    yp = s_sh * line.g0l / line.Z0 / n
    rser, lser, rsh, csh = _section_values(zs, yp, f, k)
    w = 2 * math.pi * f
    # ZL as a series R-L at P2; where its part is negative it is left out
    # (it is then absorbed by the fit) and the file says so.
    rasym = max(line.ZL.real, 0.0)
    lasym = max(line.ZL.imag / w, 0.0)
    return Ladder(n_half=n // 2, k=k, Rser=rser, Lser=lser, Rsh=rsh, Csh=csh, Rasym=rasym, Lasym=lasym)


def ladder_diff_admittance(lad: Ladder, f: float) -> complex:
    """Nodal analysis of the ladder as written: CT and SUB at AC ground,
    a floating source between P1 and P2."""
    w = 2 * math.pi * f
    nh = lad.n_half
    # Nodes: half A a0 (=P1) .. a_nh (=CT, ground); half B b0 (=P2 inner) ..
    # b_nh (=CT); plus P2 outer node behind the asymmetry element.
    # Unknown node indices: a0..a_{nh-1}, b0..b_{nh-1}, p2.
    idx_a = list(range(nh))
    idx_b = list(range(nh, 2 * nh))
    ip2 = 2 * nh
    nn = 2 * nh + 1
    # Branch currents of the coupled inductors: use an impedance description.
    # Build Y by treating each mirrored pair (La_i, Lb_i) as a coupled 2-port.
    Y = np.zeros((nn, nn), dtype=complex)

    def stamp(i, j, y):
        if i is not None:
            Y[i, i] += y
        if j is not None:
            Y[j, j] += y
        if i is not None and j is not None:
            Y[i, j] -= y
            Y[j, i] -= y

    ysh = 1 / (lad.Rsh + 1 / (1j * w * lad.Csh))
    zl = 1j * w * lad.Lser
    zm = 1j * w * lad.k * lad.Lser
    zr = lad.Rser
    for i in range(nh):
        a_from = idx_a[i]
        a_to = idx_a[i + 1] if i + 1 < nh else None  # CT is ground
        b_from = idx_b[i + 1] if i + 1 < nh else None  # CT side (dot)
        b_to = idx_b[i]
        # coupled pair: branch A from a_from to a_to, branch B from b_from to b_to
        zmat = np.array([[zr + zl, zm], [zm, zr + zl]])
        ymat = np.linalg.inv(zmat)
        nodes = [(a_from, a_to), (b_from, b_to)]
        for p in range(2):
            for q in range(2):
                (pi_, pj), (qi, qj) = nodes[p], nodes[q]
                y = ymat[p, q]
                for (n1, s1) in ((pi_, 1), (pj, -1)):
                    for (n2, s2) in ((qi, 1), (qj, -1)):
                        if n1 is not None and n2 is not None:
                            Y[n1, n2] += s1 * s2 * y
        # shunt at the port-side node of each section, to SUB (ground)
        stamp(a_from, None, ysh)
        stamp(b_to, None, ysh)
    zasym = lad.Rasym + 1j * w * lad.Lasym
    if abs(zasym) > 0:
        stamp(idx_b[0], ip2, 1 / zasym)
    else:
        stamp(idx_b[0], ip2, 1e6)
    # Inject +1 A into P1 and -1 A into P2; Y_diff = 1 / (v1 - v2).
    rhs = np.zeros(nn, dtype=complex)
    rhs[idx_a[0]] = 1.0
    rhs[ip2] = -1.0
    v = np.linalg.solve(Y, rhs)
    return 1 / (v[idx_a[0]] - v[ip2])


def fit_ladder(pi: PiModel, f: float = F_FIT, n: int = N_SECTIONS, k: float = K_HALVES) -> tuple[Line, Ladder]:
    """Solve the series and shunt scale factors so that the ladder's
    differential admittance equals the pi model's at f."""
    line = line_of(pi, f)
    target = pi_diff_admittance(pi, f)
    # Unknowns: real and imaginary parts of ln(s_ser) ... keep it simple:
    # x = [Re s_ser, Im s_ser, Re s_sh, Im s_sh]; two complex equations are
    # four real ones, but one complex target only gives two: fix the shunt
    # scale's phase and the series scale's phase to the line's (real scales).
    x = np.array([1.0, 1.0])

    def resid(x):
        lad = ladder_elements(line, f, x[0], x[1], n, k)
        y = ladder_diff_admittance(lad, f)
        return np.array([(y.real - target.real) / abs(target), (y.imag - target.imag) / abs(target)])

    for _ in range(50):
        r = resid(x)
        if np.max(np.abs(r)) < 1e-10:
            break
        jac = np.zeros((2, 2))
        for j in range(2):
            dx = np.zeros(2)
            dx[j] = 1e-6 * max(1.0, abs(x[j]))
            jac[:, j] = (resid(x + dx) - r) / dx[j]
        x = x - np.linalg.solve(jac, r)
    else:
        raise RuntimeError("ladder fit did not converge")
    if np.max(np.abs(resid(x))) > 1e-6:
        raise RuntimeError("ladder fit did not converge")
    return line, ladder_elements(line, f, x[0], x[1], n, k)


def write_ladder(lad: Ladder, pi: PiModel, line: Line, f: float, path: Path) -> None:
    nh = lad.n_half
    out = []
    out.append("* coil_ladder: the sensor coil as a coupled lumped ladder.")
    out.append("* GENERATED by model/coil.py -- do not edit; run `python3 model/coil.py` to remake.")
    out.append(f"* Fitted at {f/1e9:.3g} GHz to the pi model of Ko, Table I, inductor 1:")
    out.append(f"*   L = {pi.L*1e9:.4g} nH, Rs = {pi.Rs:.4g} ohm, Cp1 = Cp2 = {pi.Cp1*1e12:.4g} pF, "
               f"Rsub1 = {pi.Rsub1:.4g} ohm, Rsub2 = {pi.Rsub2:.4g} ohm")
    out.append(f"* through the transmission line of Horng et al. (eqs. 1-3, 5, 6):")
    out.append(f"*   Z0 = {line.Z0.real:.4g} {line.Z0.imag:+.4g}j ohm, gamma*l = {line.g0l.real:.4g} "
               f"{line.g0l.imag:+.4g}j, Z_L = {line.ZL.real:.4g} {line.ZL.imag:+.4g}j ohm, "
               f"a = {line.a:.4g}, theta = {line.theta:.4g} rad")
    out.append(f"* {2*nh} sections, {nh} a half from each port to the centre tap CT; mirrored")
    out.append(f"* sections coupled with k = {lad.k} (an assumption, not a measurement:")
    out.append("* the two halves of a symmetric spiral share flux). Each L is divided by (1 + k)")
    out.append("* so the differential fit is kept. Shunt branches are series R-C to SUB.")
    if lad.Rasym == 0 or lad.Lasym == 0:
        out.append("* A negative part of Z_L is left out; the fit absorbs it.")
    out.append("* Ports: P1 CT P2 SUB (CT to the supply, SUB to the substrate ground).")
    out.append(".subckt coil_ladder P1 CT P2 SUB")
    a = ["P1"] + [f"a{i}" for i in range(1, nh)] + ["CT"]
    b = ["p2i"] + [f"b{i}" for i in range(1, nh)] + ["CT"]
    for i in range(nh):
        out.append(f"LA{i} {a[i]} xa{i} {lad.Lser:.6e}")
        out.append(f"RA{i} xa{i} {a[i+1]} {lad.Rser:.6e}")
        out.append(f"LB{i} {b[i+1]} xb{i} {lad.Lser:.6e}")
        out.append(f"RB{i} xb{i} {b[i]} {lad.Rser:.6e}")
        out.append(f"KAB{i} LA{i} LB{i} {lad.k}")
        out.append(f"RSA{i} {a[i]} sa{i} {lad.Rsh:.6e}")
        out.append(f"CSA{i} sa{i} SUB {lad.Csh:.6e}")
        out.append(f"RSB{i} {b[i]} sb{i} {lad.Rsh:.6e}")
        out.append(f"CSB{i} sb{i} SUB {lad.Csh:.6e}")
    if lad.Lasym > 0:
        out.append(f"LZL p2i xzl {lad.Lasym:.6e}")
        out.append(f"RZL xzl P2 {max(lad.Rasym, 1e-3):.6e}")
    else:
        out.append(f"RZL p2i P2 {max(lad.Rasym, 1e-3):.6e}")
    out.append(".ends coil_ladder")
    path.write_text("\n".join(out) + "\n")


def report(pi: PiModel, f: float) -> str:
    line, lad = fit_ladder(pi, f)
    ac, ad = loss_split(line)
    q0c, q0d = line.theta / (2 * ac), line.theta / (2 * ad)
    yd = pi_diff_admittance(pi, f)
    yl = ladder_diff_admittance(lad, f)
    w = 2 * math.pi * f
    rows = [
        f"f = {f/1e9:.4g} GHz",
        f"pi model differential: G = {yd.real*1e3:.4f} mS, B = {yd.imag*1e3:.4f} mS, "
        f"C to resonate = {-yd.imag/w*1e12:.4f} pF, Rp = {1/yd.real:.1f} ohm",
        f"ladder differential:   G = {yl.real*1e3:.4f} mS, B = {yl.imag*1e3:.4f} mS",
        f"Z0 = {line.Z0:.4g} ohm, gamma0*l = {line.g0l:.4g}, Z_L = {line.ZL:.4g} ohm",
        f"a = {line.a:.4g}, theta = {line.theta:.4g} rad, Q0c = {q0c:.4g}, Q0d = {q0d:.4g}, "
        f"Q(theta) = {q_theta(line.theta, q0c, q0d):.4g}",
        f"series Q (wL/Rs) = {w*pi.L/pi.Rs:.4g}",
        f"section: Rser = {lad.Rser:.4g} ohm, Lser = {lad.Lser*1e9:.4g} nH, "
        f"Rsh = {lad.Rsh:.4g} ohm, Csh = {lad.Csh*1e15:.4g} fF, k = {lad.k}",
    ]
    return "\n".join(rows)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", default=str(Path(__file__).resolve().parent.parent / "coil" / "coil_ladder.sp"))
    ap.add_argument("--freq", type=float, default=F_FIT)
    args = ap.parse_args(argv)
    if not (math.isfinite(args.freq) and args.freq > 0):
        print("coil.py: --freq must be a positive frequency in Hz", file=sys.stderr)
        return 2
    line, lad = fit_ladder(INDUCTOR_1, args.freq)
    write_ladder(lad, INDUCTOR_1, line, args.freq, Path(args.out))
    print(report(INDUCTOR_1, args.freq))
    print(f"wrote {Path(args.out).name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
