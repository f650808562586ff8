"""device line helpers for the pump netlists"""


def fmt(x):
    s = f"{x:.4f}".rstrip("0").rstrip(".")
    return s if s else "0"


def fet(name, d, g, s, b, model, w, l, nf=1, why=None):
    wf = w / nf
    if nf == 1:
        ad = as_ = 0.29 * wf
        pd = ps = 2 * (wf + 0.29)
    elif nf % 2 == 0:
        ad = nf / 2 * wf * 0.29
        as_ = (nf / 2 + 1) * wf * 0.29
        pd = nf / 2 * 2 * (wf + 0.29)
        ps = (nf / 2 + 1) * 2 * (wf + 0.29)
    else:
        ad = as_ = (nf + 1) / 2 * wf * 0.29
        pd = ps = (nf + 1) / 2 * 2 * (wf + 0.29)
    line = f"x{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={fmt(w)} l={fmt(l)}"
    if nf > 1:
        line += f" nf={nf}"
    line += f" ad={fmt(ad)} as={fmt(as_)} pd={fmt(pd)} ps={fmt(ps)}"
    if why:
        line += f"   $ {why}"
    return line
