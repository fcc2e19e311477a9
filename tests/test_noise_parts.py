import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import noise_parts  # noqa: E402

PARTS = "\n".join([
    "inoise_total = 1.0e-01",
    "onoise_total = 4.9759421218e-05",
    "onoise_total.m.xdut.xbuffer.xdrive.msky130_fd_pr__nfet_01v8 = 3.0e-05",
    "onoise_total.m.xdut.xbuffer.xdrive.msky130_fd_pr__nfet_01v8.1overf = 2.0e-05",
    "onoise_total.m.xdut.xbuffer.xdrive.msky130_fd_pr__nfet_01v8.id = 2.2e-05",
    "onoise_total.m.xdut.xbuffer.xinp.msky130_fd_pr__pfet_01v8_lvt = 2.4e-05",
    "onoise_total.m.xdut.xbuffer.xinp.msky130_fd_pr__pfet_01v8_lvt.rd = 1.0e-06",
    "onoise_total_r.xdut.xbuffer.xrsn.rbody = 3.0e-05",
    "onoise_total_r.xdut.xbuffer.xrsn.rbody_thermal = 3.0e-05",
    "onoise_total_r.xdut.xbuffer.xrsn.rhead = 0.0",
    "onoise_total_rsupply = 1.0e-05",
    "onoise_total_rsupply_thermal = 1.0e-05",
])


class Parts(unittest.TestCase):
    def test_devices_grouped_by_instance(self):
        power, total = noise_parts.read_parts(PARTS)
        self.assertEqual(total, 4.9759421218e-05)
        self.assertEqual(set(power), {"xbuffer.xdrive", "xbuffer.xinp", "xbuffer.xrsn", "rsupply"})
        self.assertAlmostEqual(power["xbuffer.xrsn"], 9e-10, places=20)

    def test_parts_add_to_total(self):
        power, total = noise_parts.read_parts(PARTS)
        noise_parts.check_sum(power, total)
        self.assertAlmostEqual(math.sqrt(sum(power.values())), total, places=12)

    def test_largest_first(self):
        power, _ = noise_parts.read_parts(PARTS)
        names = [name for name, _ in noise_parts.largest(power, 3)]
        self.assertEqual(names, ["xbuffer.xdrive", "xbuffer.xrsn", "xbuffer.xinp"])

    def test_missing_part_fails(self):
        text = PARTS.replace("onoise_total_rsupply = 1.0e-05", "")
        power, total = noise_parts.read_parts(text)
        with self.assertRaises(ValueError):
            noise_parts.check_sum(power, total)

    def test_no_total_fails(self):
        with self.assertRaises(ValueError):
            noise_parts.read_parts(PARTS.replace("onoise_total = 4.9759421218e-05", ""))

    def test_unreadable_value_fails(self):
        with self.assertRaises(ValueError):
            noise_parts.read_parts(PARTS.replace("= 2.4e-05", "= nan"))

    def test_empty_file_fails(self):
        with self.assertRaises(ValueError):
            noise_parts.read_parts("")


if __name__ == "__main__":
    unittest.main()
