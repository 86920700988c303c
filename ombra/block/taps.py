from ..cell import template as t

TAP_SITES = 3
SPACING_SITES = 72
END_REACH_UM = 19.0


class TapError(ValueError):
    pass


def _end_gap(row_sites, start):
    return round((row_sites - start - TAP_SITES) * t.SITE_WIDTH, 3)


def columns(row_sites):
    """Start sites of the tap columns of one row: the first at the row start, each next one
    at most 72 sites on, and the last within 19 um of the row end (LU.a, LU.b)."""
    if isinstance(row_sites, bool) or not isinstance(row_sites, int) or row_sites < TAP_SITES:
        raise TapError(f"a row of {row_sites!r} sites cannot hold a {TAP_SITES}-site tap")
    starts = [0]
    while _end_gap(row_sites, starts[-1]) > END_REACH_UM:
        starts.append(min(starts[-1] + SPACING_SITES, row_sites - TAP_SITES))
    return starts


def problems(row_sites, starts):
    """What breaks the tap rules in one row; empty when the columns hold."""
    found = []
    if not starts:
        return ["the row has no tap"]
    if starts[0] != 0:
        found.append(f"the first tap starts at site {starts[0]}, not at the row start")
    for before, after in zip(starts, starts[1:]):
        if after - before < TAP_SITES:
            found.append(f"the taps at sites {before} and {after} overlap")
        if after - before > SPACING_SITES:
            found.append(f"the taps at sites {before} and {after} are {after - before} sites "
                         f"apart, more than {SPACING_SITES}")
    if starts[-1] + TAP_SITES > row_sites:
        found.append(f"the tap at site {starts[-1]} runs past the row end")
    gap = _end_gap(row_sites, starts[-1])
    if gap > END_REACH_UM:
        found.append(f"the last tap ends {gap:.2f} um before the row end, more than "
                     f"{END_REACH_UM:.0f} um")
    return found


def main(argv=None):
    import sys
    args = sys.argv[1:] if argv is None else argv
    try:
        print(" ".join(str(start) for start in columns(int(args[0]))))
    except (IndexError, ValueError, TapError) as error:
        print(f"ombra.block.taps: give the row length in sites ({error})", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
