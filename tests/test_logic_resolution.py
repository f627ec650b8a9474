"""The DFE's resolution in the logic against the rule d[n] = d[n-1] ? high[n] : low[n], on Icarus."""

import random
import shutil
import subprocess
from pathlib import Path

import pytest

RTL = Path(__file__).resolve().parent.parent / "rtl"

BENCH = """`timescale 1ps / 1ps
module resolution_tb;
  logic        rx_clk = 1'b0, rst_n = 1'b1, enable, new_burst;
  logic [63:0] rx_data;
  logic [31:0] resolved;
  logic [65:0] vectors [0:COUNT-1];

  dfe_resolution dut (.*);

  initial begin
    $readmemh("vectors.hex", vectors);
    #5 rst_n = 1'b0;
    #5 rst_n = 1'b1;
    for (int index = 0; index < COUNT; index++) begin
      {enable, new_burst, rx_data} = vectors[index];
      #100 $display("%h", resolved);
      rx_clk = 1'b1;
      #100 rx_clk = 1'b0;
    end
    $finish;
  end
endmodule
"""


def reference(vectors):
    """Resolved nibbles of every slice, with the pre-burst level 1 loaded at each new burst."""
    previous = [1] * 8
    out = []
    for enable, new_burst, data in vectors:
        word = 0
        for bit in range(8):
            high = data >> (8 * bit) & 15
            low = data >> (8 * bit + 4) & 15
            before = previous[bit]
            for k in range(4):
                value = (high if before or not enable else low) >> k & 1
                word |= value << (4 * bit + k)
                before = value
            previous[bit] = 1 if new_burst else before
        out.append(word)
    return out


def simulate(tmp_path, vectors):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not installed")
    (tmp_path / "resolution_tb.sv").write_text(BENCH.replace("COUNT", str(len(vectors))))
    (tmp_path / "vectors.hex").write_text(
        "".join(f"{enable << 65 | new_burst << 64 | data:017x}\n" for enable, new_burst, data in vectors))
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", str(RTL / "dfe_resolution.sv"), "resolution_tb.sv"],
                   cwd=tmp_path, check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    words = [int(line, 16) for line in run.stdout.split() if len(line) == 8]
    assert len(words) == len(vectors), run.stdout[-500:]
    return words


def slices(high, low):
    """rx_data with the same high and low nibble in every slice."""
    return sum((high | low << 4) << (8 * bit) for bit in range(8))


def test_off_passes_the_high_slicers(tmp_path):
    vectors = [(0, 1, slices(0x5, 0xA)), (0, 0, slices(0x3, 0xC)), (0, 0, slices(0x0, 0xF))]
    assert simulate(tmp_path, vectors) == [0x55555555, 0x33333333, 0x00000000]


def test_known_sequence_picks_by_the_bit_before(tmp_path):
    # High slicers all 0 and low all 1 alternate from the 1 before the burst,
    # and the next nibble starts from that 1: high 1, high 1, high 0, low 1.
    vectors = [(1, 1, slices(0x0, 0x0)), (1, 0, slices(0x0, 0xF)), (1, 0, slices(0x3, 0x8))]
    words = simulate(tmp_path, vectors)
    assert words[1] == 0xAAAAAAAA
    assert words[2] == 0xBBBBBBBB


def test_new_burst_starts_from_the_pre_burst_level(tmp_path):
    # The last nibble ends in 0, and the next burst's first bit is high's 1,
    # where the bit before in the stream would have picked low's 0.
    vectors = [(1, 1, slices(0x0, 0x0)), (1, 0, slices(0x0, 0x0)), (1, 1, slices(0x0, 0x0)),
               (1, 0, slices(0x1, 0x0))]
    words = simulate(tmp_path, vectors)
    assert words[3] == 0x11111111
    assert reference(vectors)[3] == 0x11111111


def test_random_bursts_match_the_rule(tmp_path):
    rng = random.Random(11)
    vectors = []
    for burst in range(12):
        enable = burst % 4 != 3
        for index in range(rng.randrange(2, 8)):
            vectors.append((int(enable), int(index == 0), rng.getrandbits(64)))
    assert simulate(tmp_path, vectors) == reference(vectors)
