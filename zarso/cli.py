import sys

COMMANDS = {
    "sizing": "zarso.sizing",
    "trim": "zarso.calibration",
    "views": "zarso.views",
}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    if not arguments or arguments[0] not in COMMANDS:
        print(f"usage: zarso {{{','.join(COMMANDS)}}} [options]", file=sys.stderr)
        return 2
    module = __import__(COMMANDS[arguments[0]], fromlist=["main"])
    return module.main(arguments[1:])
