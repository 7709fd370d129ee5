"""Tidies Magic's merged netlist of lewsc_ota for simulation."""
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def nodes(words):
    return [word for word in words[1:] if "=" not in word]


def tidy(lines):
    kept, capacitors, first = [], [], None
    for line in lines:
        words = line.split()
        if not words:
            kept.append(line)
            continue

        # dummies with every terminal on one net
        if words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS and len(set(words[1:5])) == 1:
            continue

        if words[0][0] in "Cc":
            # coupling that Magic prints as 0
            if float(words[3].rstrip("f")) == 0:
                continue
            first = len(kept) if first is None else first
            capacitors.append(words)
            continue
        kept.append(line)

    # Magic numbers the capacitors in another order on every run, and the order moves the solver's
    # steps. Sorted by their nets and renumbered, the netlist is the same from every build.
    capacitors.sort(key=lambda words: (sorted(words[1:3]), words[3]))
    first = len(kept) if first is None else first
    kept[first:first] = [" ".join([f"C{number}", *words[1:]]) for number, words in enumerate(capacitors)]

    # Nets that only capacitors touch, the rppd bodies among them, get 1e15 ohm to ground:
    # otherwise the operating point has no DC path to them.
    wired = set()
    coupled = []
    for line in kept:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            wired.update(words[2:])
        elif words[0][0] in "Cc":
            coupled.extend(words[1:3])
        elif words[0][0] in "Xx":
            wired.update(nodes(words)[:-1])
    floating = sorted(set(coupled) - wired - {"0"})
    end = next(number for number, line in enumerate(kept) if line.lower().startswith(".ends"))
    shunts = [f"Rshunt{number} {net} 0 1e15" for number, net in enumerate(floating)]
    return kept[:end] + shunts + kept[end:]


def main(source, target):
    with open(source) as file:
        lines = logical_lines(file.read())
    with open(target, "w") as file:
        file.write("\n".join(tidy(lines)) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
