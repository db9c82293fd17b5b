"""Typed description of every device of a block; standard library only."""

import json
import tomllib
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

MOS_KINDS = ("sg13_lv_nmos", "sg13_lv_pmos")
KINDS = MOS_KINDS + ("rppd", "cap_cmim")

# Drawing limits of the kit and its PCells, in um
MIN_LENGTH = 0.13
MIN_FINGER = 0.15
FINE_FINGER = 0.3
FINGER_STEP = 0.01
TABLE_FINGER = 2.0
GRID = 0.005
MIN_RPPD_WIDTH = 0.5
MIN_RPPD_LENGTH = 0.5
MIN_CMIM_SIDE = 1.14

TOLERANCE = 1e-9


class DescriptionError(ValueError):
    pass


def read_sizing(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError as error:
        raise DescriptionError(f"sizing file {path} is missing") from error
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError(f"sizing file {path} is garbled: {error}") from error


def on_step(value, step):
    return abs(value / step - round(value / step)) < 1e-6


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    finger_width: float
    length: float
    fingers: int
    multiplier: int = 1
    group: str = ""
    kind: str = "sg13_lv_nmos"
    sized: bool = True

    @property
    def width(self):
        return self.finger_width * self.fingers

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.bulk)

    def check(self):
        if self.kind not in MOS_KINDS:
            raise DescriptionError(f"{self.name}: {self.kind} is not a MOS kind")
        if self.length < MIN_LENGTH - TOLERANCE:
            raise DescriptionError(f"{self.name}: L = {self.length} um is under {MIN_LENGTH} um")
        if self.finger_width < MIN_FINGER - TOLERANCE:
            raise DescriptionError(
                f"{self.name}: finger width {self.finger_width} um is under {MIN_FINGER} um")
        if self.finger_width < FINE_FINGER and not on_step(self.finger_width, FINGER_STEP):
            raise DescriptionError(
                f"{self.name}: finger width {self.finger_width} um under {FINE_FINGER} um "
                f"is not a multiple of {FINGER_STEP * 1000:.0f} nm")
        if self.sized and abs(self.finger_width - TABLE_FINGER) > TOLERANCE:
            raise DescriptionError(
                f"{self.name}: a table-sized finger must be {TABLE_FINGER} um, "
                f"not {self.finger_width} um")
        for label, value in (("L", self.length), ("finger width", self.finger_width)):
            if not on_step(value, GRID):
                raise DescriptionError(f"{self.name}: {label} {value} um is off the 5 nm grid")
        for label, count in (("fingers", self.fingers), ("multiplier", self.multiplier)):
            if not isinstance(count, int) or isinstance(count, bool) or count < 1:
                raise DescriptionError(f"{self.name}: {label} must be a whole number of 1 or more")


@dataclass(frozen=True)
class Resistor:
    """Series segments of one rppd; length is that of each segment."""
    name: str
    plus: str
    minus: str
    width: float
    length: float
    segments: int = 1
    group: str = ""
    kind: str = "rppd"

    @property
    def nets(self):
        return (self.plus, self.minus)

    def segment_nets(self):
        inner = [f"{self.name}_n{index}" for index in range(1, self.segments)]
        chain = [self.plus] + inner + [self.minus]
        return list(zip(chain[:-1], chain[1:]))

    def check(self):
        if self.kind != "rppd":
            raise DescriptionError(f"{self.name}: {self.kind} is not a resistor kind")
        if self.width < MIN_RPPD_WIDTH - TOLERANCE:
            raise DescriptionError(f"{self.name}: rppd width {self.width} um is under {MIN_RPPD_WIDTH} um")
        if self.length < MIN_RPPD_LENGTH - TOLERANCE:
            raise DescriptionError(
                f"{self.name}: rppd length {self.length} um is under {MIN_RPPD_LENGTH} um")
        for label, value in (("width", self.width), ("length", self.length)):
            if not on_step(value, GRID):
                raise DescriptionError(f"{self.name}: {label} {value} um is off the 5 nm grid")
        if not isinstance(self.segments, int) or isinstance(self.segments, bool) or self.segments < 1:
            raise DescriptionError(f"{self.name}: segments must be a whole number of 1 or more")


@dataclass(frozen=True)
class Capacitor:
    name: str
    plus: str
    minus: str
    width: float
    length: float
    group: str = ""
    kind: str = "cap_cmim"

    @property
    def nets(self):
        return (self.plus, self.minus)

    def check(self):
        if self.kind != "cap_cmim":
            raise DescriptionError(f"{self.name}: {self.kind} is not a capacitor kind")
        for label, value in (("width", self.width), ("length", self.length)):
            if value < MIN_CMIM_SIDE - TOLERANCE:
                raise DescriptionError(
                    f"{self.name}: cap_cmim {label} {value} um is under {MIN_CMIM_SIDE} um")
            if not on_step(value, GRID):
                raise DescriptionError(f"{self.name}: {label} {value} um is off the 5 nm grid")


def check_types(kind, entry):
    for item in fields(kind):
        if item.name not in entry:
            continue
        value = entry[item.name]
        expected = (int, float) if item.type is float else item.type
        if isinstance(value, bool) and item.type is not bool or not isinstance(value, expected):
            raise DescriptionError(
                f"{entry.get('name')}: {item.name} = {value!r} is not of type {item.type.__name__}")


CLASSES = {kind: Mos for kind in MOS_KINDS}
CLASSES.update({"rppd": Resistor, "cap_cmim": Capacitor})


@dataclass(frozen=True)
class Block:
    name: str
    pins: tuple
    devices: tuple = field(default_factory=tuple)

    def check(self):
        if not self.pins:
            raise DescriptionError(f"{self.name}: the block has no pins")
        if len(set(self.pins)) != len(self.pins):
            raise DescriptionError(f"{self.name}: a pin is listed twice")
        names = set()
        used = set()
        for device in self.devices:
            if not isinstance(device, (Mos, Resistor, Capacitor)):
                raise DescriptionError(f"{self.name}: {device!r} is not a device of the kit")
            if device.name in names:
                raise DescriptionError(f"{self.name}: device {device.name} is listed twice")
            names.add(device.name)
            device.check()
            used.update(device.nets)
        unused = [pin for pin in self.pins if pin not in used]
        if unused:
            raise DescriptionError(f"{self.name}: pins {', '.join(unused)} reach no device")
        return self

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    def group(self, name):
        return [device for device in self.devices if device.group == name]

    def groups(self):
        seen = []
        for device in self.devices:
            if device.group not in seen:
                seen.append(device.group)
        return seen

    def to_dict(self):
        return {"name": self.name, "pins": list(self.pins),
                "devices": [asdict(device) for device in self.devices]}

    def to_json(self):
        return json.dumps(self.to_dict(), indent=1) + "\n"

    @classmethod
    def from_dict(cls, data):
        try:
            devices = []
            for entry in data["devices"]:
                if not isinstance(entry, dict):
                    raise DescriptionError(f"device entry {entry!r} is not an object")
                kind = entry.get("kind")
                if kind not in CLASSES:
                    raise DescriptionError(f"device kind {kind!r} is not one of {', '.join(KINDS)}")
                known = {item.name for item in fields(CLASSES[kind])}
                extra = set(entry) - known
                if extra:
                    raise DescriptionError(
                        f"{entry.get('name')}: unknown fields {', '.join(sorted(extra))}")
                check_types(CLASSES[kind], entry)
                devices.append(CLASSES[kind](**entry))
            block = cls(name=data["name"], pins=tuple(data["pins"]), devices=tuple(devices))
        except (KeyError, TypeError) as error:
            raise DescriptionError(f"garbled description: {error}") from error
        return block.check()

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise DescriptionError(f"garbled description: {error}") from error
        return cls.from_dict(data)
