import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "specs" / "shmixer.toml"


class SpecError(ValueError):
    pass


def load(path=None):
    path = Path(path or DEFAULT)
    try:
        spec = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"no specification at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None
    if spec.get("block", {}).get("kit") != "ihp-sg13g2":
        raise SpecError(f"{path}: kit {spec.get('block', {}).get('kit')!r} is not on this machine; aalsize knows ihp-sg13g2 only")
    spec["path"] = str(path)
    return spec
