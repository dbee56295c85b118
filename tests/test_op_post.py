import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import op_post  # noqa: E402

MODELS = {"xm5b": "pfet_01v8", "xm6b": "pfet_01v8", "xm9": "pfet_01v8_lvt", "xm10": "pfet_01v8_lvt",
          "xcmfb.xmc1": "nfet_01v8_lvt", "xcmfb.xmc2": "nfet_01v8_lvt"}


def vector(path, model, quantity):
    return f"@m.{path}.msky130_fd_pr__{model}[{quantity}]"


def op_file(folder, cm=(-0.010, 0.015), follower=0.12, skew=0.007, sinks=(0.09, 0.07)):
    """An op.dat with known answers: two rows, the figures come from the last."""
    values = {"inp": 1.2, "inn": 1.2, "xdut.midp": 1.2 + cm[0], "xdut.midn": 1.2 + cm[0]}
    values["outp"] = 1.2 + cm[0] + cm[1] - 0.002
    values["outn"] = 1.2 + cm[0] + cm[1] + 0.002
    for cell in op_post.CELLS:
        for device in op_post.SIGNAL_PATH:
            model = MODELS.get(device, "nfet_01v8")
            sign = -1 if model.startswith("pfet") else 1
            vds = 0.45 + (skew if (cell, device) == ("xdut.xcell2", "xm8") else 0.0)
            margin = follower if (cell, device) == ("xdut.xcell2", "xm3") else 0.3
            values[vector(f"{cell}.{device}", model, "vds")] = sign * vds
            values[vector(f"{cell}.{device}", model, "vdsat")] = sign * (vds - margin)
            values[vector(f"{cell}.{device}", model, "gds")] = 1e-4
        for device in op_post.CMFB:
            margin = 0.08 if (cell, device) == ("xdut.xcell1", "xcmfb.xmc5") else 0.2
            model = MODELS.get(device, "nfet_01v8")
            values[vector(f"{cell}.{device}", model, "vds")] = 0.5
            values[vector(f"{cell}.{device}", model, "vdsat")] = 0.5 - margin
    values[vector("xdut.xbias.xms3", "nfet_01v8", "vds")] = 0.3
    values[vector("xdut.xbias.xms3", "nfet_01v8", "vdsat")] = 0.14
    for sink, margin in zip(("xms1c", "xms2c"), sinks):
        values[vector(f"xdut.xbias.{sink}", "nfet_01v8", "vds")] = 0.25
        values[vector(f"xdut.xbias.{sink}", "nfet_01v8", "vdsat")] = 0.25 - margin
    values[vector("xdut.xservo.xm2i", "nfet_01v8_lvt", "id")] = 30e-6
    values[vector("xdut.xservo.xm2d", "nfet_01v8_lvt", "id")] = 10e-6
    names = list(values)
    rows = [" ".join(["0"] + ["0.5"] * len(names)), " ".join(["1e-6"] + [repr(values[n]) for n in names])]
    Path(folder, "op.dat").write_text(" ".join(["time"] + names) + "\n" + "\n".join(rows) + "\n")


def figures(folder):
    output = io.StringIO()
    old = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = folder
    try:
        with contextlib.redirect_stdout(output):
            op_post.main()
    finally:
        if old is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = old
    found = {}
    for line in output.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


class OpPostTest(unittest.TestCase):
    def test_known_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            op_file(folder)
            found = figures(folder)
        self.assertAlmostEqual(found["vds_margin_mv"], 120, places=3)
        self.assertAlmostEqual(found["follower_margin_mv"], 120, places=3)
        self.assertAlmostEqual(found["cmfb_margin_mv"], 80, places=3)
        self.assertAlmostEqual(found["servo_tail_margin_mv"], 160, places=3)
        self.assertAlmostEqual(found["sink_margin_mv"], 70, places=3)
        self.assertAlmostEqual(found["servo_trim_fraction"], 0.5, places=3)
        self.assertAlmostEqual(found["vds7_vds3_mv"], 7, places=3)
        self.assertAlmostEqual(found["offset_mv"], 4, places=3)
        self.assertAlmostEqual(found["offset_signed_mv"], -4, places=3)
        self.assertAlmostEqual(found["cm_shift_cell1_mv"], -10, places=3)
        self.assertAlmostEqual(found["cm_shift_cell2_mv"], 15, places=3)
        self.assertAlmostEqual(found["cm_error_mv"], 15, places=3)

    def test_worst_common_mode_in_either_cell(self):
        with tempfile.TemporaryDirectory() as folder:
            op_file(folder, cm=(-0.015, 0.010))
            found = figures(folder)
        self.assertAlmostEqual(found["cm_error_mv"], 15, places=3)
        self.assertAlmostEqual(found["cm_shift_cell2_mv"], 10, places=3)

    def test_worst_sink_in_either_order(self):
        with tempfile.TemporaryDirectory() as folder:
            op_file(folder, sinks=(0.04, 0.11))
            found = figures(folder)
        self.assertAlmostEqual(found["sink_margin_mv"], 40, places=3)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(Exception):
                figures(folder)

    def test_missing_device_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            op_file(folder)
            path = Path(folder, "op.dat")
            header, *rows = path.read_text().splitlines()
            names = header.split()
            drop = names.index(vector("xdut.xbias.xms3", "nfet_01v8", "vdsat"))
            path.write_text("\n".join(" ".join(w for k, w in enumerate(line.split()) if k != drop)
                                      for line in [header, *rows]) + "\n")
            with self.assertRaises(KeyError):
                figures(folder)


if __name__ == "__main__":
    unittest.main()
