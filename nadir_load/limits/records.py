import json
from pathlib import Path

NUMBER = (int, float)
NUMBER_OR_NONE = (int, float, type(None))


class RecordError(RuntimeError):
    pass


def read_record(path):
    """One tables file as make lib writes it, or an error that names the file."""
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RecordError(f"{path}: missing; run make lib") from None
    except OSError as err:
        raise RecordError(f"{path}: cannot be read ({err.strerror})") from None
    except ValueError as err:
        raise RecordError(f"{path}: garbled, not whole JSON ({err}); run make lib again") from None
    if not isinstance(record, dict):
        raise RecordError(f"{path}: garbled, a JSON {type(record).__name__} where a record belongs; "
                          "run make lib again")
    return record


def lacking(value, shape, where=""):
    """The fields of shape that value lacks or holds in another form, each as a dotted path.
    A shape is a dict of fields ("*" for every entry), a list of one entry shape for a list
    that may not be empty, or the types a single value may take."""
    if isinstance(shape, dict):
        if not isinstance(value, dict):
            return [f"{where or 'the record'} (not a table)"]
        found = []
        for key, inner in shape.items():
            if key == "*":
                for name, entry in value.items():
                    found += lacking(entry, inner, _field(where, name))
            elif key not in value:
                found.append(_field(where, key))
            else:
                found += lacking(value[key], inner, _field(where, key))
        return found
    if isinstance(shape, list):
        if not isinstance(value, list) or not value:
            return [f"{where} (empty, or not a list)"]
        return [missing for index, entry in enumerate(value) for missing in lacking(entry, shape[0], f"{where}[{index}]")]
    if not isinstance(value, shape) or (isinstance(value, bool) and bool not in shape):
        wanted = " or ".join(kind.__name__ for kind in shape)
        return [f"{where} (holds {type(value).__name__}, wanted {wanted})"]
    return []


def _field(where, key):
    return f"{where}.{key}" if where else str(key)
