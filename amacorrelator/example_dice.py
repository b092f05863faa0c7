"""Example dice for the SAR logic bench."""

from pathlib import Path

EXAMPLE = Path(__file__).resolve().parent.parent / "tests" / "cases" / "sar_dice.txt"


def write_dice(path, count, seed):
    """Write count dice by repeating the hand-traced example dice, numbered from 0.

    The bench draws each die's noise from its number, so a repeated die meets fresh noise. The
    example figures are fixed, so seed is not used.
    """
    lines = [line for line in EXAMPLE.read_text().splitlines() if line.strip() and not line.startswith("#")]
    header = [line for line in EXAMPLE.read_text().splitlines() if line.startswith("#")]
    dice = []
    for number in range(count):
        fields = lines[number % len(lines)].split()
        dice.append(" ".join([str(number), *fields[1:]]))
    Path(path).write_text("\n".join([f"# {count} dice repeated from {EXAMPLE.name}", *header[1:], *dice, ""]))
