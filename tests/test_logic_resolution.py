"""The read DFE's resolution in the logic against the rule d[n] = d[n-1] ? high[n] : low[n], on Icarus.

The deserialiser resolves a window's first three nibbles on rx_clk and keeps
the last two as both raw nibbles; dfe_window resolves those in the core
domain. The bench drives both and prints the whole 20-bit windows of the
eight bits before every rx_clk rise.
"""

import random
import shutil
import subprocess
from pathlib import Path

import pytest

RTL = Path(__file__).resolve().parent.parent / "rtl"

BENCH = """`timescale 1ps / 1ps
module resolution_tb;
  logic         rx_clk = 1'b0, rst_n = 1'b1, enable, burst_tag = 1'b0, toggle;
  logic [63:0]  rx_data;
  logic [223:0] raw_window;
  logic [159:0] window;
  logic         arming, new_burst, tag_seen;
  logic [3:0]   rises, falls;
  logic [65:0]  vectors [0:COUNT-1];

  deserialiser deserialise (.rx_clk, .rst_n, .rx_data, .dfe_enable(enable), .burst_tag, .arming,
                            .new_burst, .window_out(raw_window), .tag_seen, .rises, .falls);
  dfe_window resolve (.enable, .raw_window, .window);

  initial begin
    $readmemh("vectors.hex", vectors);
    #5 rst_n = 1'b0;
    #5 rst_n = 1'b1;
    for (int index = 0; index < COUNT; index++) begin
      {enable, toggle, rx_data} = vectors[index];
      if (toggle)
        burst_tag = !burst_tag;
      #100 $display("%h", window);
      rx_clk = 1'b1;
      #100 rx_clk = 1'b0;
    end
    $finish;
  end
endmodule
"""


def reference(vectors):
    """The 20-bit window of every bit at each rise from the fifth nibble of a burst on, else None.

    A vector's nibbles are captured on its rise; a burst's first rise holds a
    stale nibble, and its first bit follows the level 1 held before the burst.
    """
    out = []
    history = [[] for _ in range(8)]
    before = [1] * 8
    for enable, new_burst, data in vectors:
        for bit in range(8):
            if new_burst:
                history[bit] = [None]
                before[bit] = 1
                continue
            high = data >> (8 * bit) & 15
            low = data >> (8 * bit + 4) & 15
            nibble = 0
            for k in range(4):
                value = (high if before[bit] or not enable else low) >> k & 1
                nibble |= value << k
                before[bit] = value
            history[bit].append(nibble)
        if len(history[0]) < 6:
            out.append(None)
            continue
        word = 0
        for bit in range(8):
            window = sum(nibble << (4 * k) for k, nibble in enumerate(history[bit][-5:]))
            word |= window << (20 * bit)
        out.append(word)
    return out


def simulate(tmp_path, vectors):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not installed")
    (tmp_path / "resolution_tb.sv").write_text(BENCH.replace("COUNT", str(len(vectors))))
    (tmp_path / "vectors.hex").write_text(
        "".join(f"{enable << 65 | new_burst << 64 | data:017x}\n" for enable, new_burst, data in vectors))
    sources = [str(RTL / name) for name in ("nisdq_pkg.sv", "deserialiser.sv", "dfe_window.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", *sources, "resolution_tb.sv"],
                   cwd=tmp_path, check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    words = [int(line, 16) for line in run.stdout.split() if len(line) == 40]
    assert len(words) == len(vectors), run.stdout[-500:]
    return words


def slices(high, low):
    """rx_data with the same high and low nibble in every slice."""
    return sum((high | low << 4) << (8 * bit) for bit in range(8))


def every_bit(window):
    """A 20-bit window repeated on the eight bits."""
    return sum(window << (20 * bit) for bit in range(8))


def test_off_passes_the_high_slicers(tmp_path):
    nibbles = [0x5, 0x3, 0x0, 0xF, 0x9, 0x6]
    vectors = [(0, 1, slices(0x0, 0xF))] + [(0, 0, slices(high, high ^ 0xF)) for high in nibbles]
    words = simulate(tmp_path, vectors)
    assert words[5] == every_bit(0x9F035)
    assert words[6] == every_bit(0x69F03)


def test_known_sequence_picks_by_the_bit_before(tmp_path):
    # High slicers all 0 and low all 1 alternate from the 1 before the burst:
    # 0, 1, 0, 1 from bit 0, so 0xA. The next nibble starts from that last 1:
    # high 1, high 1, high 0, low 1, so 0xB. The fifth nibble goes through
    # the core side.
    vectors = [(1, 1, slices(0x0, 0x0)), (1, 0, slices(0x0, 0xF)), (1, 0, slices(0x3, 0x8)),
               (1, 0, slices(0x0, 0xF)), (1, 0, slices(0x3, 0x8)), (1, 0, slices(0x0, 0xF))]
    words = simulate(tmp_path, vectors)
    assert words[5] == every_bit(0xABABA)
    assert reference(vectors)[5] == every_bit(0xABABA)


def test_last_nibble_follows_the_bit_before_it(tmp_path):
    # The fifth nibble is resolved on the core side after the fourth's last
    # bit, the same nibbles giving 0x5 after a 0 (low 1, high 0, low 1,
    # high 0) and 0xA after a 1 (high 0, low 1, high 0, low 1).
    after_zero = [(1, 1, 0)] + [(1, 0, slices(0x7, 0x7))] * 4 + [(1, 0, slices(0x0, 0xF))]
    after_one = [(1, 1, 0)] + [(1, 0, slices(0xF, 0xF))] * 4 + [(1, 0, slices(0x0, 0xF))]
    assert simulate(tmp_path, after_zero)[5] == every_bit(0x57777)
    assert simulate(tmp_path, after_one)[5] == every_bit(0xAFFFF)


def test_new_burst_starts_from_the_pre_burst_level(tmp_path):
    # The first burst ends in 0s; the next burst's first bit is high's 1,
    # where the bit before in the stream would have picked low's 0.
    vectors = ([(1, 1, 0)] + [(1, 0, slices(0x0, 0x0))] * 5
               + [(1, 1, 0)] + [(1, 0, slices(0x1, 0x0))] * 5)
    words = simulate(tmp_path, vectors)
    assert words[11] == every_bit(0x00001)
    assert reference(vectors)[11] == every_bit(0x00001)


def test_random_bursts_match_the_rule(tmp_path):
    rng = random.Random(11)
    vectors = []
    for burst in range(12):
        enable = burst % 4 != 3
        for index in range(rng.randrange(6, 14)):
            vectors.append((int(enable), int(index == 0), rng.getrandbits(64)))
    expected = reference(vectors)
    words = simulate(tmp_path, vectors)
    checked = [(word, want) for word, want in zip(words, expected) if want is not None]
    assert len(checked) > 30
    assert [word for word, _ in checked] == [want for _, want in checked]
