#!/usr/bin/env python3
# ==============================================================================
# trim.py
# Production trim of the POISE output level
# ==============================================================================

import os
import re
import subprocess
import sys

TARGET = 0.9
CODES = 32
MIDSCALE = 16
SEARCH_VDD = 1.8
TRIM_CURRENT = 100e-9
DONE = "trim_step_done"


class TrimError(Exception):
    pass


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def search(read, target=TARGET, codes=CODES):
    """Code whose output lies nearest the target.

    read(code) gives the output at the search supply. The direction of the
    response is taken from both ends of the range, a binary search finds the
    last code on the low side of the target, and the neighbour on the other
    side is probed so that the nearer of the two is kept.
    """
    bits = (codes - 1).bit_length()
    first, last = read(0), read(codes - 1)
    if first == last:
        raise TrimError("the output does not move with the trim code")
    rising = last > first
    below = (lambda value: value <= target) if rising else (lambda value: value >= target)
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if trial < codes and below(read(trial)):
            code = trial
    candidates = [code] + ([code + 1] if code + 1 < codes else [])
    if not below(read(code)):
        candidates = [code]
    return min(candidates, key=lambda candidate: (abs(read(candidate) - target), candidate))


def range_left(read, target=TARGET, codes=CODES):
    """Trim range left below and above the target, from both end codes.

    Both are positive while the target lies inside the range; a negative
    value says by how much the target lies beyond that end.
    """
    ends = read(0), read(codes - 1)
    return target - min(ends), max(ends) - target


class Cached:
    """One reading for each code."""

    def __init__(self, read):
        self.read, self.values = read, {}

    def __call__(self, code):
        if code not in self.values:
            self.values[code] = self.read(code)
        return self.values[code]


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def parse_value(text, name):
    """The last value that ngspice printed for name, or TrimError."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise TrimError(f"ngspice printed no value of {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise TrimError(f"ngspice printed {name} = {found[-1]}, which is no number") from None


def check_errors(text):
    for line in text.split("\n"):
        if re.match(r"\s*(Error|ERROR|Fatal|FATAL)\b|.*(Timestep too small|simulation\(s\) aborted|no such vector)", line):
            raise TrimError(f"ngspice: {line.strip()[:120]}")


class Ngspice:
    """One ngspice process in pipe mode for one mismatch sample."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1, cwd=os.path.dirname(deck))
        self.command("echo started")

    def command(self, *lines):
        for line in (*lines, f"echo {DONE}"):
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise TrimError("ngspice stopped before it answered")
            self.log.write(line)
            if line.strip() == DONE:
                break
            output.append(line)
        text = "".join(output)
        check_errors(text)
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()


def output(spice, code, vdd):
    bits = [f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5)]
    text = spice.command(f"alter vdd dc = {vdd}", f"alter vpix dc = {vdd}", *bits, "op", "print v(vout)")
    return parse_value(text, "v(vout)")


DECK = """POISE trim bench
.include "{header}"
.include "{netlist}"
.include "{root}/spice/poise.spice"
.include "{root}/bench/pixel.spice"
.include "{root}/bench/fixture.spice"

VDD   VDD  0 {vdd}
VPIX  VPIX 0 {vdd}
Xpins 0 VREF REFLINE reference_pins
Xsel  0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ select_hold position=16
VTRIM0 DT0 0 0
VTRIM1 DT1 0 0
VTRIM2 DT2 0 0
VTRIM3 DT3 0 0
VTRIM4 DT4 0 {vdd}
RTRIM0 DT0 TRIM0 1k
RTRIM1 DT1 TRIM1 1k
RTRIM2 DT2 TRIM2 1k
RTRIM3 DT3 TRIM3 1k
RTRIM4 DT4 TRIM4 1k
ITRIM VPIX ITRIM {current}
CPAD  ITRIM 0 1p
CLOAD VOUT  0 3p
{pixels}
Xdut VDD 0 VREF REFLINE
+ PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15 ITRIM
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT poise
.end
"""


def write_deck(folder, root, header, netlist, vdd):
    pixels = "\n".join(f"XP{k} PIX{k} VPIX pixel iph=100n" for k in range(16))
    path = os.path.join(folder, "trim.sp")
    with open(path, "w") as handle:
        handle.write(DECK.format(header=header, netlist=netlist, root=root, vdd=vdd, current=TRIM_CURRENT, pixels=pixels))
    return path


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set")
    return value


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        vdd = float(environment("SIGNOFF_VDD"))
        deck = write_deck(folder, os.getcwd(), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), vdd)
        spice = Ngspice(deck, os.path.join(folder, "trim.log"))
        try:
            untrimmed = output(spice, MIDSCALE, vdd) - TARGET
            searched = Cached(lambda trial: output(spice, trial, SEARCH_VDD))
            code = search(searched)
            below, above = range_left(searched)
            trimmed = output(spice, code, vdd) - TARGET
        finally:
            spice.close()
    except (TrimError, OSError, subprocess.SubprocessError) as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1
    print(f"untrimmed_mv = {untrimmed * 1e3:.4f}")
    print(f"code = {code}")
    print(f"range_below_mv = {below * 1e3:.4f}")
    print(f"range_above_mv = {above * 1e3:.4f}")
    print(f"error_mv = {abs(trimmed) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
