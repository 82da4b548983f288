"""The datasheet's register map against the RTL: every address read back in Icarus while in reset."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"

BENCH = """module regmap_tb;
  logic wclk = 0, sclk = 0, rst_n = 0, reg_we = 0, cmp_out = 0, vs_rdy = 0, vr_rdy = 0;
  logic [3:0] reg_addr = 0;
  logic [7:0] reg_wdata = 0, reg_rdata;
  logic [31:0] din = 0;
  wire [7:0] d_m, d_l, dac;
  wire [3:0] swing;
  wire [1:0] deemph;
  wire [4:0] trim_up, trim_dn, swing_fine;
  wire [1:0] cmp_sel;
  wire idle, en_sreg, en_rreg, en_trim, cmp_clk, cmp_swap, trained, trim_oor, swing_lim, reg_timeout;
  tx_digital dut (.*);
  always #625 wclk = ~wclk;
  always #312 sclk = ~sclk;
  initial begin
    #5000;
    for (int a = 0; a < 16; a++) begin
      reg_addr = a;
      #1 $display("reg %0d = %0d", a, reg_rdata);
    end
    $finish;
  end
endmodule
"""


def documented_resets(text):
    """{address: reset} from the Registers table: rows '| 0xA | ... | reset | ...' (reset in the 4th column)."""
    parts = re.split(r"(?m)^## Registers\n", text, maxsplit=1)
    if len(parts) != 2:
        raise ValueError("no section '## Registers'")
    section = re.split(r"(?m)^## ", parts[1], maxsplit=1)[0]
    out = {}
    for line in section.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if not cells or not cells[0].startswith("0x"):
            continue
        span = [int(x, 16) for x in cells[0].split("..")]
        for a in range(span[0], span[-1] + 1):
            out[a] = int(cells[3], 16)
    if not out:
        raise ValueError("the Registers section holds no address")
    return out


def read_in_reset(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing (Icarus Verilog is a needed tool)")
    tb = folder / "regmap_tb.sv"
    tb.write_text(BENCH)
    sim = folder / "regmap.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(tb), *map(str, sorted((ROOT / "rtl").glob("*.sv")))],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr[-2000:]
    ran = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr[-2000:]
    got = {int(a): int(v) for a, v in re.findall(r"^reg (\d+) = (\d+)$", ran.stdout, re.M)}
    assert sorted(got) == list(range(16)), ran.stdout[-2000:]
    return got


def test_reset_values_match_the_rtl(tmp_path):
    documented = documented_resets(DATASHEET.read_text())
    assert sorted(documented) == list(range(16))
    got = read_in_reset(tmp_path)
    wrong = {f"0x{a:X}": (f"0x{documented[a]:02X}", f"0x{got[a]:02X}") for a in range(16) if documented[a] != got[a]}
    assert not wrong, f"datasheet against RTL (documented, read): {wrong}"


def test_table_reader_fails_on_a_missing_or_garbled_table():
    with pytest.raises(ValueError):
        documented_resets("# datasheet\n## Ports\n")
    with pytest.raises(ValueError):
        documented_resets("## Registers\n\ntext only\n## Ports\n| 0x1 | swing | [3:0] | 0x08 | | |\n")
    with pytest.raises(ValueError):
        documented_resets("## Registers\n| 0x1 | swing | [3:0] | 8h | read/write | |\n")
    text = "## Registers\n| 0x1 | swing | [3:0] | 0x08 | read/write | |\n| 0x8..0x9 | none | | 0x00 | | |\n"
    assert documented_resets(text) == {1: 8, 8: 0, 9: 0}
