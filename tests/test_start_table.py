import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "bench" / "fixture" / "start_table.spice"
EFFICIENCY = ROOT / "bench" / "efficiency.spice"
CORNER_CELSIUS = {"tt": 27, "slow_cold": -40, "fast_hot": 85}
CONFIGS = [ROOT / "signoff" / "ikaria.limits.toml", ROOT / "crossings" / "ikaria.toml"]
# the start rows are picked by temperature, which stands for the process too
PROCESS_CELSIUS = {"tt": 27, "ss": -40, "ff": 85}
# crossing corners whose process and temperature do not pair, run by make crossings
# at +10 dBm alone among the RF levels
HIGH_LEVEL_ONLY = {"fast_cold"}
# benches that start from the start rows
STARTED = {"rf", "rf_power_step", "efficiency"}
MAKEFILE = ROOT / "Makefile"
SCALE = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
TOKEN = re.compile(r"\s*(?:(?P<number>\d+\.?\d*(?:e[-+]?\d+)?)(?P<scale>[munp](?![a-z]))?|(?P<name>[a-z_]\w*)|(?P<op>[-?:<>()]))")


class Expression:
    """Numbers, names, unary minus, < and >, and the ternary ?: of ngspice parameters."""

    def __init__(self, text, names):
        self.tokens, self.names, self.at = self.tokenize(text.lower()), names, 0

    @staticmethod
    def tokenize(text):
        tokens, position = [], 0
        while position < len(text.rstrip()):
            match = TOKEN.match(text, position)
            if not match or match.end() == position:
                raise ValueError(f"cannot read {text[position:]!r}")
            if match["number"]:
                tokens.append(float(match["number"]) * SCALE.get(match["scale"] or "", 1.0))
            else:
                tokens.append(match["name"] or match["op"])
            position = match.end()
        return tokens

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if expected is not None and token != expected:
            raise ValueError(f"expected {expected!r}, found {token!r}")
        self.at += 1
        return token

    def value(self):
        result = self.ternary()
        if self.peek() is not None:
            raise ValueError(f"left over: {self.tokens[self.at:]}")
        return result

    def ternary(self):
        condition = self.comparison()
        if self.peek() != "?":
            return condition
        self.take("?")
        first = self.ternary()
        self.take(":")
        second = self.ternary()
        return first if condition else second

    def comparison(self):
        left = self.atom()
        if self.peek() in ("<", ">"):
            operator, right = self.take(), self.atom()
            return left < right if operator == "<" else left > right
        return left

    def atom(self):
        token = self.take()
        if token == "(":
            inner = self.ternary()
            self.take(")")
            return inner
        if token == "-":
            return -self.atom()
        if isinstance(token, float):
            return token
        if token in self.names:
            return self.names[token]
        raise ValueError(f"unknown {token!r}")


def parameters(path, **names):
    """The start functions of a deck at the given names, celsius among them; a deck without both fails."""
    values = dict(names)
    for line in path.read_text().splitlines():
        match = re.match(r"^\.func\s+(irect_start|vrect_start)\s*\(\s*celsius\s*\)\s*\{(.*)\}\s*$", line.strip(),
                         re.IGNORECASE)
        if match:
            values[match[1].lower()] = Expression(match[2], values).value()
    if not {"irect_start", "vrect_start"} <= set(values):
        raise ValueError(f"{path} does not set both start parameters")
    return values


def start(dbm, corner):
    values = parameters(TABLE, start_dbm=dbm, celsius=CORNER_CELSIUS[corner])
    return values["irect_start"], values["vrect_start"]


def efficiency_start(dbm):
    values = parameters(EFFICIENCY, pin_dbm=dbm, celsius=27)
    return values["irect_start"], values["vrect_start"]


# the evaluator itself

def test_expression_of_known_answers():
    assert Expression("1 < 2 ? 3u : 4m", {}).value() == pytest.approx(3e-6)
    assert Expression("x > 1.15 ? (x < 1.3 ? 1 : 2) : 3", {"x": 1.32}).value() == 2
    assert Expression("x < -3 ? 1 : 2", {"x": -4}).value() == 1
    with pytest.raises(ValueError):
        Expression("1 < 2 ? 3", {}).value()
    with pytest.raises(ValueError):
        Expression("y < 2 ? 3 : 4", {}).value()


# starts that other benches rely on, which must not move

@pytest.mark.parametrize("corner", CORNER_CELSIUS)
def test_starts_at_minus_6_and_from_0_dbm_up(corner):
    assert start(-6, corner) == pytest.approx((38e-6 if corner == "slow_cold" else 50e-6, 1.257))
    assert start(-2, corner) == pytest.approx((0.171e-3, 1.2575))
    assert start(-1, corner) == pytest.approx((0.190e-3, 1.2575))
    assert start(0, corner) == pytest.approx((0.245e-3, 1.2615))
    for dbm in (2, 4, 6):
        assert start(dbm, corner) == pytest.approx((0.550e-3, 1.2633))
    for dbm in (8, 10):
        assert start(dbm, corner) == pytest.approx((1.370e-3, 1.2661))


def test_efficiency_start_from_minus_6_dbm_up():
    for dbm in range(-6, 11, 2):
        assert efficiency_start(dbm) == pytest.approx((57.5e-6, 1.11))


# the weak levels have rows of their own

def test_weak_levels_start_apart_from_minus_6_dbm():
    for corner in CORNER_CELSIUS:
        assert start(-10, corner) != start(-6, corner)
    for dbm in (-8, -4):
        assert start(dbm, "tt") != start(-6, "tt")
    assert len({start(-10, corner) for corner in CORNER_CELSIUS}) == 3
    assert len({efficiency_start(dbm) for dbm in (-10, -8, -6)}) == 3
    # a lower level starts on a lower rail
    assert start(-10, "tt")[1] < start(-8, "tt")[1] < start(-4, "tt")[1]
    assert efficiency_start(-10)[1] < efficiency_start(-8)[1] < efficiency_start(-6)[1]


# every corner that runs the RF benches pairs its process with the temperature
# that picks its rows

@pytest.mark.parametrize("config", CONFIGS, ids=lambda path: path.parent.name)
def test_each_corner_pairs_process_with_its_temperature(config):
    corners = tomllib.loads(config.read_text())["corner"]
    assert corners
    for corner in corners:
        if corner["name"] in HIGH_LEVEL_ONLY:
            continue
        assert PROCESS_CELSIUS[corner["process"]] == corner["temp"], corner["name"]


def test_unpaired_corners_start_rf_only_at_plus_10_dbm():
    # test_starts_at_minus_6_and_from_0_dbm_up holds the +10 dBm row equal at every temperature
    text = MAKEFILE.read_text()
    variables = {name for name, value in re.findall(r"(?m)^(\w+)\s*:=\s*(.*)$", text)
                 if set(value.split(",")) & HIGH_LEVEL_ONLY}
    reached = []
    for bench, rest in re.findall(r"signoff sim \S+ ([\w$]+)([^\n]*)", text):
        corners = [name for listed in re.findall(r"--corner (\S+)", rest) for name in listed.split(",")]
        names = set(re.findall(r"\$\((\w+)\)", rest)) | set(corners)
        if names & (variables | HIGH_LEVEL_ONLY):
            assert not bench.startswith("$"), "a loop over benches reaches an unpaired corner"
            reached.append(bench)
            if bench in STARTED:
                assert re.search(r"--at pin_dbm=10(\s|$)", rest), rest
    assert "rf" in reached


def test_a_deck_without_start_functions_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text(".param irect_start = 1u\n.param vrect_start = 1.0\n")
    with pytest.raises(ValueError):
        parameters(deck, start_dbm=-6, celsius=27)
