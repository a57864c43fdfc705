from saktile.tech.parameters import MAX_COUNT, ParameterError, check_whole, shown

# letters of a pattern; D names the dummies of a drawn row
LETTERS = "ABCEFGHJKLMNPQRSTVWXYZ"


def share(total, parts):
    """total split into parts whole shares as equal as they go, the first shares one larger."""
    return [total // parts + (i < total % parts) for i in range(parts)]


def pair_pattern(units, rows):
    """Rows of a common-centroid pair with units two-finger units a side: ABBA repeated along each row, with AB at
    its end where the row holds an odd count a side, and the sides swapped in odd rows."""
    check_whole(units, "units", 1, " a side")
    check_whole(rows, "rows", 1, " of units")
    if rows > units:
        raise ParameterError(f"rows = {rows} is more than the {units} units a side")
    out = []
    for index, count in enumerate(share(units, rows)):
        row = "ABBA" * (count // 2) + "AB" * (count % 2)
        out.append(row if index % 2 == 0 else row.translate(str.maketrans("AB", "BA")))
    return tuple(out)


def spread(counts):
    """One sequence holding each letter as often as counts gives, each spread evenly along it: the next place goes
    to the letter furthest behind its even share, the first letter of counts on a tie."""
    total = sum(counts.values())
    placed = dict.fromkeys(counts, 0)
    out = []
    for k in range(total):
        behind = {letter: count * (k + 1) / total - placed[letter] for letter, count in counts.items()
                  if placed[letter] < count}
        letter = max(behind, key=behind.get)
        placed[letter] += 1
        out.append(letter)
    return "".join(out)


def _row_counts(counts, lengths):
    """Each letter's units in each row: in proportion to the row's length, rounded so that every row and every
    letter adds up, the remainders of one row carried into the next."""
    total = sum(counts.values())
    carry = dict.fromkeys(counts, 0.0)
    given = dict.fromkeys(counts, 0)
    rows = []
    for index, length in enumerate(lengths):
        if index == len(lengths) - 1:
            row = {letter: counts[letter] - given[letter] for letter in counts}
        else:
            ideal = {letter: counts[letter] * length / total + carry[letter] for letter in counts}
            row = {letter: min(int(ideal[letter]), counts[letter] - given[letter]) for letter in counts}
            order = sorted(counts, key=lambda letter: ideal[letter] - row[letter], reverse=True)
            for letter in order[:length - sum(row.values())]:
                row[letter] += 1
            carry = {letter: ideal[letter] - row[letter] for letter in counts}
        for letter, count in row.items():
            given[letter] += count
        rows.append(row)
    return rows


def _symmetric_row(row, length):
    """A row of the letters that row counts, each spread evenly and mirrored about the row's middle. A letter of odd
    count puts its odd unit in the middle where the row has one; the others alternate between the two halves."""
    left = {letter: count // 2 for letter, count in row.items()}
    right = dict(left)
    odd = [letter for letter, count in row.items() if count % 2]
    middle = ""
    if length % 2 and odd:
        middle = odd.pop(0)
    for k, letter in enumerate(odd):
        (left if k % 2 == 0 else right)[letter] += 1
    halves = [spread({letter: n for letter, n in half.items() if n}) for half in (left, right)]
    return halves[0] + middle + halves[1][::-1]


def family_pattern(counts, rows):
    """Rows of a mirror family whose members are the letters of counts, each with that many units: the units share
    out evenly over the rows, every member is spread along each row and mirrored about its middle, and odd rows are
    reversed, so that each member's centroid lies near the array's centre."""
    if not isinstance(counts, dict) or not counts:
        raise ParameterError(f"counts = {shown(counts)} must name at least one member and its units")
    for letter, count in counts.items():
        if not isinstance(letter, str) or len(letter) != 1:
            raise ParameterError(f"member letter {shown(letter)} must be one character")
        check_whole(count, f"units of member {letter}", 1, "", MAX_COUNT)
    total = sum(counts.values())
    check_whole(rows, "rows", 1, " of units")
    if rows > total:
        raise ParameterError(f"rows = {rows} is more than the {total} units")
    lengths = share(total, rows)
    out = []
    for index, (row, length) in enumerate(zip(_row_counts(counts, lengths), lengths)):
        line = _symmetric_row(row, length)
        out.append(line if index % 2 == 0 else line[::-1])
    return tuple(out)
