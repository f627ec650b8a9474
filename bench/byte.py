"""The byte's geometry and bit timing, shared by the benches that build it."""

UI = 125e-12
TCK = 2 * UI
SLICES = 8
PITCH_UM = 40.0  # slice pitch along the byte
LADDER_TAPS = {"a": [3, 2, 1, 0], "b": [4, 5, 6, 7]}  # from the byte centre to each end


def code_nodes(value, width):
    """Static code pins, LSB first, tied to the high or low rail."""
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return " ".join("vtie" if (value >> bit) & 1 else "0" for bit in range(width))


def wire_pi(name, a, b, length_um, load_f="0"):
    """One pi section of byte-spanning upper metal, as the strobe tree uses."""
    return (
        f"R{name} {a} {b} {{{length_um}*1.0*rscale}}\n"
        f"C{name}a {a} 0 {{{length_um}*0.1f*wire*cscale}}\n"
        f"C{name}b {b} 0 {{{length_um}*0.1f*wire*cscale + {load_f}}}\n"
    )


def vref_spine(code, supply, ground):
    """The VrefDQ ladder at the byte centre and its spine to both ends, one tap vrefN a slice."""
    text = f"Xvref {code_nodes(code, 6)} vref_c {supply} {ground} vref_ladder\n"
    for slices in LADDER_TAPS.values():
        previous = "vref_c"
        for step, index in enumerate(slices):
            length = PITCH_UM / 2 if step == 0 else PITCH_UM
            text += wire_pi(f"vref{index}", previous, f"vref{index}", length)
            previous = f"vref{index}"
    return text
