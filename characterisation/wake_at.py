"""The wake bench of lismon.sequenced at one photocurrent, in amperes, without its full-scale cycles."""

import sys

from lismon import post, sequenced


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m characterisation.wake_at PHOTOCURRENT", file=sys.stderr)
        return 2
    # the wake bench and its ideal held value read the photocurrent from lismon.post when they run
    post.PHOTOCURRENT = float(argv[1])
    return sequenced.run(lambda: sequenced.wake(full_scale=False))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
