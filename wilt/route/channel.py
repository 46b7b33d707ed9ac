from collections import defaultdict
from dataclasses import dataclass

from wilt.route import RouteError

SIDES = ("top", "bottom", "end")
# different nets on one track keep a column between their via pads
TRACK_GAP = 2


@dataclass(frozen=True)
class Terminal:
    net: str
    column: int
    side: str           # "top", "bottom", or "end" where the trunk leaves the channel


@dataclass(frozen=True)
class Segment:
    net: str
    start: int
    end: int
    track: int          # 1 is the track next to the bottom row


@dataclass(frozen=True)
class Branch:
    net: str
    column: int
    side: str
    track: int          # farthest track reached; 0 for a net that crosses in one column


@dataclass(frozen=True)
class Jog:
    net: str
    column: int
    low: int
    high: int


@dataclass(frozen=True)
class ChannelRoute:
    tracks: int
    segments: tuple
    branches: tuple
    jogs: tuple
    vias: tuple         # (net, column, track)

    @property
    def nets(self):
        return sorted({s.net for s in self.segments} | {b.net for b in self.branches})


@dataclass
class _Piece:
    net: str
    start: int
    end: int
    track: int = None   # counted from the top while packing

    @property
    def key(self):
        return (self.net, self.start, self.end)


# TERMINALS

def _columns(terminals):
    occupied = {}
    by_net = defaultdict(set)
    for t in terminals:
        if t.side not in SIDES:
            raise RouteError(f"terminal of net {t.net} in column {t.column} on side '{t.side}'")
        if t.side != "end":
            other = occupied.get((t.column, t.side))
            if other is not None and other != t.net:
                raise RouteError(f"column {t.column} {t.side} holds nets {other} and {t.net}")
            occupied[(t.column, t.side)] = t.net
        by_net[t.net].add((t.column, t.side))
    for net, found in by_net.items():
        if len(found) < 2:
            column, side = next(iter(found))
            raise RouteError(f"net {net} has one pin (column {column}, {side})")
    return occupied, by_net


def _pieces(by_net):
    """Every net cut at each of its terminal columns (Deutsch's doglegs)."""
    pieces = []
    for net in sorted(by_net):
        columns = sorted({column for column, _ in by_net[net]})
        pieces += [_Piece(net, a, b) for a, b in zip(columns, columns[1:])]
    return pieces


# VERTICAL CONSTRAINTS

def _constraints(pieces, occupied):
    """above[p] holds the pieces that p must lie above."""
    touching = defaultdict(list)
    for piece in pieces:
        touching[(piece.net, piece.start)].append(piece)
        touching[(piece.net, piece.end)].append(piece)
    above = {id(p): set() for p in pieces}
    for (column, side), net in occupied.items():
        if side != "top":
            continue
        lower = occupied.get((column, "bottom"))
        if lower is None or lower == net:
            continue
        for upper_piece in touching[(net, column)]:
            for lower_piece in touching[(lower, column)]:
                above[id(upper_piece)].add(id(lower_piece))
    return above


def _cycle(pieces, above):
    by_id = {id(p): p for p in pieces}
    state = {}

    def visit(node, path):
        state[node] = 1
        path.append(node)
        for nxt in sorted(above[node], key=lambda n: by_id[n].key):
            if state.get(nxt) == 1:
                return path[path.index(nxt):]
            if nxt not in state:
                found = visit(nxt, path)
                if found:
                    return found
        path.pop()
        state[node] = 2
        return None

    for piece in sorted(pieces, key=lambda p: p.key):
        if id(piece) not in state:
            found = visit(id(piece), [])
            if found:
                return [by_id[n] for n in found]
    return None


def _break_cycles(pieces, occupied, ends, jog_columns):
    """Split a piece of each cycle at a free column; a cycle with none is refused."""
    used = {column for column, _ in occupied} | ends
    while True:
        above = _constraints(pieces, occupied)
        cycle = _cycle(pieces, above)
        if cycle is None:
            return pieces
        for piece in cycle:
            free = [c for c in range(piece.start + 1, piece.end)
                    if c not in used and c not in jog_columns]
            if free:
                column = free[len(free) // 2]
                jog_columns[column] = piece.net
                index = pieces.index(piece)
                pieces[index:index + 1] = [_Piece(piece.net, piece.start, column),
                                           _Piece(piece.net, column, piece.end)]
                break
        else:
            nets = sorted({p.net for p in cycle})
            raise RouteError(f"net {nets[0]} can't be completed: its vertical constraints with "
                             f"{', '.join(nets[1:]) or 'itself'} form a cycle with no free column for a dogleg")


# PACKING

def _fits(piece, placed):
    for other in placed:
        gap = 0 if other.net == piece.net else TRACK_GAP
        if not (piece.start >= other.end + gap or other.start >= piece.end + gap):
            return False
    return True


def _clear_of_spaced(piece, neighbours, spaced):
    """A spaced net and any other net never share a span on neighbouring tracks."""
    for other in neighbours:
        if other.net != piece.net and (other.net in spaced or piece.net in spaced):
            if not (piece.start > other.end or other.start > piece.end):
                return False
    return True


def _pack(pieces, above, limit, spaced=()):
    """Left-edge packing from the top track down, a piece only below all it must lie under."""
    by_id = {id(p): p for p in pieces}
    below_of = defaultdict(set)
    for upper, lowers in above.items():
        for lower in lowers:
            below_of[lower].add(upper)
    waiting = sorted(pieces, key=lambda p: (p.start, p.end, p.net))
    track, previous = 0, []
    while waiting:
        if limit is not None and track >= limit:
            raise RouteError(f"net {waiting[0].net} can't be completed in {limit} tracks")
        placed = []
        for piece in waiting:
            if any(by_id[u].track is None or by_id[u].track >= track for u in below_of[id(piece)]):
                continue
            if _fits(piece, placed) and _clear_of_spaced(piece, previous, spaced):
                piece.track = track
                placed.append(piece)
        # with spaced nets a track may stay empty, which frees the next one
        if not placed and not (spaced and previous):
            raise RouteError(f"net {waiting[0].net} can't be placed on any track")
        waiting = [p for p in waiting if p.track is None]
        track, previous = track + 1, placed
    return track


# ROUTE

def route_channel(terminals, tracks=None, spaced=()):
    """Tracks, trunks, branches and doglegs of one channel.

    Columns are whole column indices; "end" terminals sit at the channel's ends.
    tracks, when given, is the most the channel may hold. The trunks of spaced
    nets keep the tracks beside them free of other nets along their span.
    """
    terminals = list(terminals)
    occupied, by_net = _columns(terminals)
    ends = {t.column for t in terminals if t.side == "end"}
    pieces = _pieces(by_net)
    jog_columns = {}
    pieces = _break_cycles(pieces, occupied, ends, jog_columns)
    above = _constraints(pieces, occupied)
    count = _pack(pieces, above, tracks, set(spaced))

    def level(piece):
        return count - piece.track

    segments = tuple(sorted((Segment(p.net, p.start, p.end, level(p)) for p in pieces),
                            key=lambda s: (s.track, s.start)))
    at = defaultdict(set)
    for p in pieces:
        at[(p.net, p.start)].add(level(p))
        at[(p.net, p.end)].add(level(p))
    branches = []
    for (column, side), net in sorted(occupied.items()):
        levels = at.get((net, column))
        if not levels:
            branches.append(Branch(net, column, side, 0))
        else:
            branches.append(Branch(net, column, side, min(levels) if side == "top" else max(levels)))
    jogs = tuple(Jog(net, column, min(at[(net, column)]), max(at[(net, column)]))
                 for column, net in sorted(jog_columns.items()))
    vias = tuple(sorted({(net, column, track) for (net, column), levels in at.items()
                         if column not in ends
                         for track in levels}))
    return ChannelRoute(count, segments, tuple(branches), jogs, vias)
