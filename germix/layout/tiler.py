# Unit finger ordering
from dataclasses import dataclass

DUMMY = "dummy"


class TilerError(ValueError):
    pass


@dataclass(frozen=True)
class Slot:
    device: str          # device name, or DUMMY
    unit: int            # 1-based unit number within the device; 0 for a dummy

    @property
    def dummy(self):
        return self.device == DUMMY


def common_centroid(first, second, units_first, units_second):
    """Unit order of two matched devices sharing one centroid.

    Even unit counts repeat ABBA.  An odd count puts one AB pair between two
    halves of ABBA blocks, which leaves the centroids 1/n unit apart.
    """
    for name, count in ((first, units_first), (second, units_second)):
        if not isinstance(count, int) or count < 1:
            raise TilerError(f"device {name}: unit count must be a positive whole number, got {count!r}")
    if units_first != units_second:
        raise TilerError(f"devices {first} and {second} need equal unit counts for a common "
                         f"centroid, got {units_first} and {units_second}")

    # Build the pattern in A/B letters
    blocks = units_first // 2
    left = "ABBA" * ((blocks + 1) // 2)
    right = "ABBA" * (blocks // 2)
    middle = "AB" if units_first % 2 else ""
    pattern = left + middle + right

    # Number the units of each device from left to right
    names = {"A": first, "B": second}
    counters = {"A": 0, "B": 0}
    order = []
    for letter in pattern:
        counters[letter] += 1
        order.append(Slot(names[letter], counters[letter]))
    return order


def folded(first, second, units_first, units_second, most):
    """Common-centroid order split over stacked rows of at most `most` units per device.

    Rows take near-equal shares and every second row swaps the two devices, so
    an even number of rows puts both centroids on the same point.
    """
    if not isinstance(most, int) or most < 1:
        raise TilerError(f"the most units per row must be a positive whole number, got {most!r}")
    common_centroid(first, second, units_first, units_second)
    count = -(-units_first // most)
    shares = [units_first // count + (1 if index < units_first % count else 0) for index in range(count)]
    stacked = []
    done = 0
    for index, share in enumerate(shares):
        order = common_centroid(first, second, share, share)
        if index % 2:
            order = [Slot(second if slot.device == first else first, slot.unit) for slot in order]
        stacked.append([Slot(slot.device, slot.unit + done) for slot in order])
        done += share
    return stacked


def cross_coupled(first, second, units_first, units_second, most):
    """Two matched devices in halves over stacked rows of at most `most` units per device.

    Each row holds one device on the left and the other on the right, and every
    second row swaps them, so the even number of rows puts both centroids on the
    same point while each device keeps one side of each row to itself.  Where
    the units fit in an odd number of rows, they take one row more.
    """
    if not isinstance(most, int) or most < 1:
        raise TilerError(f"the most units per row must be a positive whole number, got {most!r}")
    common_centroid(first, second, units_first, units_second)
    count = -(-units_first // most)
    count += count % 2
    share = units_first // count
    if share * count != units_first:
        raise TilerError(f"{units_first} units do not split evenly over {count} rows")
    stacked = []
    for index in range(count):
        done = index * share
        left, right = (first, second) if index % 2 == 0 else (second, first)
        order = [Slot(left, done + unit + 1) for unit in range(share)]
        order += [Slot(right, done + share - unit) for unit in range(share)]
        stacked.append(order)
    return stacked


def in_line(devices):
    """Units of several devices side by side, each device's units together."""
    order = []
    for name, count in devices:
        if not isinstance(count, int) or count < 1:
            raise TilerError(f"device {name}: unit count must be a positive whole number, got {count!r}")
        order.extend(Slot(name, unit + 1) for unit in range(count))
    return order


def mirrored(order, rename):
    """The same group drawn on the other side of the axis, devices renamed."""
    return [Slot(rename[slot.device], slot.unit) for slot in reversed(order)]


def with_dummies(order):
    """A row with one dummy unit at each end."""
    if not order:
        raise TilerError("a row needs at least one unit")
    return [Slot(DUMMY, 0)] + list(order) + [Slot(DUMMY, 0)]


def centroid(order, device, fingers=1):
    """Centroid of a device in finger pitches from the row's first finger."""
    positions = [index * fingers + (fingers - 1) / 2
                 for index, slot in enumerate(order) if slot.device == device]
    if not positions:
        raise TilerError(f"device {device} is not in the row")
    return sum(positions) / len(positions)
