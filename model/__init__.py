"""pam4tx's model: the channel, and the link model built on the block simulations."""
