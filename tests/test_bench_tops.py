"""tone_off's top must stay the product top less the stopped rings and samplers."""

import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEFT_OUT = {"xringa", "xringb", "xsampa", "xsampb"}
RING_SUPPLY_TIES = {"rstopa", "rstopb"}
SAMPLER_OUTPUTS = [f"lq{side}{bit}" for side in "ab" for bit in range(15)]


def elements(path):
    """Element and control lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(" ".join(line.split()))
    return lines


class NoAdcTop(unittest.TestCase):
    def test_product_top_less_rings_and_samplers(self):
        product = [line for line in elements(ROOT / "spice/zinmnc.sp") if line.split()[0].lower() not in LEFT_OUT]
        top = [line for line in elements(ROOT / "benches/zinmnc_no_adc.sp") if line.split()[0].lower() not in RING_SUPPLY_TIES]
        self.assertEqual(top, product)

    def test_ring_supplies_tied_low(self):
        ties = [line.lower().split()[:3] for line in elements(ROOT / "benches/zinmnc_no_adc.sp")
                if line.split()[0].lower() in RING_SUPPLY_TIES]
        self.assertEqual(sorted(ties), [["rstopa", "ra", "vss"], ["rstopb", "rb", "vss"]])

    def test_left_out_instances_exist_in_product(self):
        names = {line.split()[0].lower() for line in elements(ROOT / "spice/zinmnc.sp")}
        self.assertLessEqual(LEFT_OUT, names)

    def test_sampler_outputs_tied_low(self):
        ties = {}
        for line in elements(ROOT / "benches/tone_off.sp"):
            words = line.lower().split()
            if words[0].startswith("r") and len(words) == 4:
                ties[words[1]] = words[2]
        self.assertEqual({net: ties.get(net) for net in SAMPLER_OUTPUTS}, dict.fromkeys(SAMPLER_OUTPUTS, "0"))

    def test_each_deck_includes_one_top(self):
        def includes(name):
            return [line.split()[1] for line in elements(ROOT / "benches" / name) if re.match(r"\.include\b", line, re.I)]

        self.assertNotIn("../spice/zinmnc.sp", includes("tone.sp"))
        self.assertIn("../spice/zinmnc.sp", includes("whole.sp"))
        self.assertIn("zinmnc_no_adc.sp", includes("tone_off.sp"))
        self.assertNotIn("../spice/zinmnc.sp", includes("tone_off.sp"))


if __name__ == "__main__":
    unittest.main()
