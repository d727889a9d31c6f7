import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CHANNEL = ROOT / "spice" / "kokil_channel.spice"
FIXTURE = ROOT / "benches" / "include" / "channel_bench.inc"

# the fixture's nets for the ports of kokil_channel that it does not keep by name
BENCH_NETS = {"vdd": "vdd_channel", "vss": "0"}


def joined(text):
    """Lines with their SPICE continuations (a leading +) joined on."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def elements(text):
    """Element lines of kokil_channel's body, with their ports renamed to the fixture's nets."""
    lines, inside = [], False
    for line in joined(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "kokil_channel":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(" ".join(BENCH_NETS.get(word, word) for word in words))
    if not lines:
        raise ValueError("no body of kokil_channel")
    return lines


def missing(channel_text, fixture_text):
    placed = {" ".join(line.split()) for line in joined(fixture_text)}
    return [line for line in elements(channel_text) if line not in placed]


# The channel decks place the two blocks of kokil_channel and its wire load themselves,
# so these tests hold the fixture to the top-level netlist.
class ChannelPlacement(unittest.TestCase):
    def test_fixture_places_kokil_channel(self):
        self.assertEqual(missing(CHANNEL.read_text(), FIXTURE.read_text()), [])

    def test_changed_load_is_found(self):
        channel = CHANNEL.read_text().replace("cwvbn vbn vss 15f", "cwvbn vbn vss 30f")
        self.assertEqual(missing(channel, FIXTURE.read_text()), ["cwvbn vbn 0 30f"])

    def test_swapped_supply_is_found(self):
        fixture = FIXTURE.read_text().replace("xbias vbn vdd_channel 0 kokil_bias", "xbias vbn 0 vdd_channel kokil_bias")
        self.assertEqual(missing(CHANNEL.read_text(), fixture), ["xbias vbn vdd_channel 0 kokil_bias"])

    def test_swapped_bus_lines_are_found(self):
        fixture = FIXTURE.read_text().replace("clocks3 clocks4", "clocks4 clocks3")
        self.assertEqual(len(missing(CHANNEL.read_text(), fixture)), 1)

    def test_text_without_the_subcircuit_fails(self):
        with self.assertRaises(ValueError):
            missing("* nothing here\n", FIXTURE.read_text())


if __name__ == "__main__":
    unittest.main()
