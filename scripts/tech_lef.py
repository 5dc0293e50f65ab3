# ------------------------------------------------------------------
# tech_lef.py   kit file reading shared by the LEF scripts
# ------------------------------------------------------------------


class KitError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise KitError(f"cannot read {what} {path}: {error.strerror}")


def layer_blocks(path):
    """Statements of every LAYER block of a technology LEF, bottom first."""
    blocks = []
    name = None
    body = []
    for line in read_text(path, "technology LEF").splitlines():
        line = line.split("#", 1)[0]
        words = line.split()
        if name is None:
            if len(words) == 2 and words[0] == "LAYER":
                name = words[1]
                body = []
            continue
        if words == ["END", name]:
            statements = [text.split() for text in " ".join(body).split(";")]
            blocks.append((name, [words for words in statements if words]))
            name = None
        else:
            body.append(line)
    if name is not None:
        raise KitError(f"{path} ends inside LAYER {name}")
    return blocks


def layer_type(statements):
    kinds = [words[1] for words in statements if words[0] == "TYPE" and len(words) == 2]
    return kinds[0] if kinds else None
