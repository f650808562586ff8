import collections
import re
import sys

SUMMED = ("ad", "as", "pd", "ps")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * scale.get(match[2] or "", 1)


def join(lines):
    """The lines with every set of parallel transistors of one width replaced by one finger with m copies and the
    mean junction areas and perimeters. Never nf: the kit's ss and ff models take w with nf for a wider device, which
    moved the extracted ring by about 2 %."""
    groups, order, kept = collections.OrderedDict(), [], []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or "=" in words[5]:
            kept.append((len(order), line))
            continue
        name, drain, gate, source, bulk, model = words[:6]
        values = dict(word.split("=", 1) for word in words[6:])
        if "nf" in values or "m" in values or not model.startswith("sky130_fd_pr__") or "fet" not in model:
            kept.append((len(order), line))
            continue
        key = (model, gate, bulk, frozenset((drain, source)), values["l"], values["w"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "values": values, "count": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0)}
            order.append(key)
            kept.append((len(order) - 1, None))
        group = groups[key]
        swapped = drain != group["drain"]
        group["count"] += 1
        for field in SUMMED:
            own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(field, field) if swapped else field
            group["sums"][field] += number(values[own])
    out = []
    for index, line in kept:
        if line is not None:
            out.append(line)
            continue
        key = order[index]
        group = groups[key]
        model, gate, bulk = key[0], key[1], key[2]
        count = group["count"]
        fields = " ".join(f"{field}={group['sums'][field] / count:.6g}" for field in SUMMED)
        out.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} l={group['values']['l']} "
                   f"w={group['values']['w']} {fields} m={count}")
    return out


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge.py EXTRACTED.spice JOINED.spice")
    source, target = sys.argv[1:3]
    lines = logical_lines(open(source).read())
    if not any(line.startswith(".subckt") for line in lines):
        sys.exit(f"{source} holds no subcircuit")
    joined = join(lines)
    before = sum(1 for line in lines if line[:1].upper() == "X")
    after = sum(1 for line in joined if line[:1].upper() == "X")
    with open(target, "w") as file:
        file.write("\n".join(joined) + "\n")
    print(f"{source}: {before} devices joined into {after}, written to {target}")


if __name__ == "__main__":
    main()
