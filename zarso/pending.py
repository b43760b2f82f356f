def rewrite(text, rows, key, section):
    """The pending list without the key's own row or any row under it, with rows under the section heading."""
    def own(line):
        first = line.split(maxsplit=1)[0] if line.strip() else ""
        return first == key or first.startswith(key + ":")

    kept = []
    for line in text.splitlines():
        if own(line) or line == section or not line.strip() and (not kept or not kept[-1].strip()):
            continue
        kept.append(line)
    while kept and not kept[-1].strip():
        kept.pop()
    if rows:
        width = max(len(name) for name, _ in rows) + 2
        kept += ["", section, *(f"{name.ljust(width)}{reason}" for name, reason in rows)]
    return "\n".join(kept) + "\n"
