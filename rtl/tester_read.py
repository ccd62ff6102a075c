#!/usr/bin/env python3
"""tester_read: the production tester's offset reading through the sinc3 decimator.

Usage: python3 rtl/tester_read.py BITS_FILE

BITS_FILE holds the 256 bits of a transistor test-mode run over cycles 33-288, one 0 or 1 a line
(blank lines and lines starting with '#' are skipped). The transistor run is only 288 cycles long,
shorter than the 768 bits sinc3 needs for its first valid word (review R5), so the 256-bit window
is REPEATED periodically: rtl/sinc3.sv is flushed (RSTN low, released between two falls of CLK),
then fed the window again and again, in Icarus (iverilog -g2012), until its third valid word
(the fifth word after the flush). The three valid words must be equal (each is 65536 times the
window's sum of +-1 for a 256-periodic input, whatever its phase); the script prints that word and

    offset_uv = word / 2^24 * 0.5 V * 1e6

(full scale is +-0.5 V differential: a word of +-2^24 is +-0.5 V). Exits non-zero on a malformed
file, a failed compile or simulation, or valid words that differ.
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NBITS = 256
FS_V = 0.5

TB = r"""
`timescale 1ns/1ps
module tb_tester_read;
  logic CLK = 1'b1, RSTN = 1'b0, TM = 1'b0, BS = 1'b0;
  logic signed [25:0] word;
  logic valid, strobe;
  logic bits [0:255];
  int   nvalid = 0, nword = 0, k = 0;
  sinc3 dut (.CLK(CLK), .RSTN(RSTN), .TM(TM), .BS(BS), .word(word), .valid(valid), .strobe(strobe));
  always #1000 CLK = ~CLK;
  initial begin
    $readmemb("bits.mem", bits);
    repeat (4) @(posedge CLK);
    #10 RSTN = 1'b1;                       // flush released between two falls
    // the window, repeated; BS changes 10 ns after CLK rises, as the modulator's does
    while (nvalid < 3) begin
      BS = bits[k % 256];
      k++;
      @(negedge CLK); #1;
      if (strobe) begin
        nword++;
        $display("word_index %0d valid %0b word %0d", nword, valid, word);
        if (valid) nvalid++;
      end
      @(posedge CLK); #10;
      if (k > 256 * 8) begin $display("no third valid word"); $fatal(1); end
    end
    $finish;
  end
endmodule
"""


def read_bits(path):
    bits = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            s = line.strip()
            if not s or s.startswith("#"):
                continue
            if s not in ("0", "1"):
                raise ValueError(f"{path}:{n}: not a 0 or 1: {s!r}")
            bits.append(s)
    if len(bits) != NBITS:
        raise ValueError(f"{path}: {len(bits)} bits, expected {NBITS} (cycles 33-288)")
    return bits


def read_word(bits):
    """Runs rtl/sinc3.sv on the repeated window; returns the (equal) third-or-later valid words."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    with tempfile.TemporaryDirectory(prefix="tester_read_") as tmp:
        with open(os.path.join(tmp, "bits.mem"), "w") as f:
            f.write("\n".join(bits) + "\n")
        with open(os.path.join(tmp, "tb.sv"), "w") as f:
            f.write(TB)
        comp = subprocess.run(["iverilog", "-g2012", "-o", os.path.join(tmp, "tb.vvp"),
                               os.path.join(ROOT, "rtl", "sinc3.sv"), os.path.join(tmp, "tb.sv")],
                              capture_output=True, text=True)
        if comp.returncode != 0:
            raise RuntimeError("iverilog failed:\n" + comp.stdout + comp.stderr)
        run = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp, capture_output=True, text=True)
        if run.returncode != 0:
            raise RuntimeError("vvp failed:\n" + run.stdout + run.stderr)
    words = [(int(i), v == "1", int(w)) for i, v, w in
             re.findall(r"word_index (\d+) valid ([01]) word (-?\d+)", run.stdout)]
    valid = [w for i, v, w in words if v]
    if len(valid) != 3:
        raise RuntimeError(f"expected 3 valid words, got {len(valid)}:\n{run.stdout}")
    first_valid = min(i for i, v, w in words if v)
    if first_valid != 3:
        raise RuntimeError(f"first valid word is word {first_valid} after the flush, not the third")
    return words, valid


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        bits = read_bits(argv[1])
        words, valid = read_word(bits)
    except (OSError, ValueError, RuntimeError) as e:
        print(f"tester_read: error: {e}", file=sys.stderr)
        return 1
    if len(set(valid)) != 1:
        print(f"tester_read: error: valid words differ: {valid}", file=sys.stderr)
        return 1
    word = valid[-1]
    offset_uv = word / 2**24 * FS_V * 1e6
    print("tester_read: the 256-bit window (cycles 33-288) is repeated periodically into "
          "rtl/sinc3.sv after a flush (the transistor run is only 288 cycles long); "
          "the word is its third valid word (fifth after the flush)")
    print(f"ones = {bits.count('1')}")
    print(f"word = {word}")
    print(f"mean_fs = {word / 2**24:.8f}")
    print(f"offset_uv = {offset_uv:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
