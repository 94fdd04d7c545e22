from mamtri.draw import DrawError


# COMMON CENTROID
def centroid_order(counts):
    """One row of device letters, mirror-symmetric so that every device has its centroid in the
    middle, with each half interleaved as evenly as the counts allow. counts maps letter to units."""
    if not counts or any(not isinstance(count, int) or isinstance(count, bool) or count < 1 for count in counts.values()):
        raise DrawError(f"unit counts must be whole numbers of at least 1, got {counts}")
    odd = [letter for letter, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise DrawError(f"no common-centroid order in one row: {', '.join(odd)} have odd unit counts")
    halves = {letter: count // 2 for letter, count in counts.items()}
    total = sum(halves.values())
    placed = {letter: 0 for letter in counts}
    half = []
    for position in range(1, total + 1):
        lag = lambda letter: halves[letter] * position / total - placed[letter]
        letter = max((letter for letter in counts if placed[letter] < halves[letter]), key=lag)
        placed[letter] += 1
        half.append(letter)
    return half + odd + half[::-1]


def off_centre(order):
    """Letters of a row whose units do not have their centroid in the middle of the row."""
    twice_middle = len(order) - 1
    off = []
    for letter in sorted(set(order)):
        positions = [index for index, slot in enumerate(order) if slot == letter]
        if 2 * sum(positions) != twice_middle * len(positions):
            off.append(letter)
    return off
